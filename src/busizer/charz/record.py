"""The committed characterisation record: src/busizer/charz_record/, one
JSON file per characterised cell (and one for the additivity block),
written by `busizer characterise` (`make characterise`, charz.library_run)
and read by every view and by `busizer check`.

A library team characterises once, as a release step, and checks on every
landing that the data is fresh: the record keeps the measured numbers (no
waveforms, no netlists), and each entry (one cell at one corner) carries
what made it, part by part (MADE_WITH): the digest of the cell's drawing
(the GDS bytes the generator writes) and of the bench's driver and load
cell's, the extraction flow's sources and Magic's version, the bench and
measurement sources, the model files, ngspice's version and the simulation
options. Extraction is not bit-reproducible (signoff/pex.py sums
capacitors in Magic's card order), so an entry is keyed on the
extraction's inputs, never on the netlist's bytes.

`stale()` compares an entry with what this checkout, PATH and kit would
make now and names the first part that differs; `validate()` refuses a
garbled file (not JSON, a value that is not a number, a missing field) and
a record that does not hold every point the library characterises
(cells x corners x ramps x loads x contexts, every ordered pair of input
vectors in each entry's sequence). Each problem is one line that names the
cell, the corner and what is wrong, and says to run `make characterise`.

This module reads and writes the record; it imports what it records
(charz.core's Result, charz.static's StaticResult) and nothing imports it
back from there.
"""
from __future__ import annotations

import functools
import hashlib
import json
import math
import os
from dataclasses import MISSING, asdict, fields
from pathlib import Path

from ..errors import BusizerError
from .bench import BUF_CELL, LOADS_FF, RECORD_ACCURACY, contexts_of, sequence
from .cellmodel import cell_model
from .clock import CORNERS, RAMPS, SPECIFIED_RAMPS
from .core import Result
from .static import LOADS_FF as STATIC_LOADS_FF, SLEWS_NS, STATIC_CHARZ_CELLS, StaticResult

PACKAGE = Path(__file__).resolve().parents[1]
RECORD_DIR = PACKAGE / "charz_record"
SCHEMA = 1
FIX = "run `make characterise`"
ADDITIVITY = "additivity"

# the sources that decide a bench's numbers, relative to the package
BENCH_SOURCES = ("charz/bench.py", "charz/measure.py", "charz/raw.py", "charz/clock.py",
                 "charz/cellmodel.py", "charz/core.py", "corners.py", "signoff/spice.py")
STATIC_SOURCES = ("charz/static.py", "charz/measure.py", "charz/raw.py", "corners.py", "signoff/spice.py")
ADDITIVITY_SOURCES = ("charz/additivity.py",) + BENCH_SOURCES
# the extraction flow (charz.netlists keys its cache on the same files)
EXTRACTION_SOURCES = ("signoff/magic.py", "signoff/magic_signoff.tcl", "signoff/pex.py")
MODELS = "libs.tech/combined"

# what made an entry, in the order a difference is reported, and how a
# difference is named
MADE_WITH = {
    "drawing": "drawing",
    "driver_drawing": f"drawing of the bench's driver and load ({BUF_CELL})",
    "extraction": "extraction flow sources",
    "magic": "Magic version",
    "bench": "bench and measurement sources",
    "models": "model files",
    "ngspice": "ngspice version",
    "options": "simulation options",
}


# ------------------------------------------------------------------ digests

def _sources_digest(rels) -> str:
    h = hashlib.sha256()
    for rel in rels:
        h.update(rel.encode() + b"\0" + (PACKAGE / rel).read_bytes() + b"\0")
    return h.hexdigest()


def drawing_digest(cell: str, gcell=None) -> str:
    """sha256 of the GDS bytes the generator writes for `cell` alone (as
    charz.netlists.extraction writes it before extracting), or for the
    gdstk cell `gcell` given in its place (a copy drawn differently)."""
    import tempfile
    from ..layout import build_cell, gds_name
    from ..layout.geom import new_library, write_library
    lib = new_library(gds_name(cell))
    lib.add(gcell if gcell is not None else build_cell(cell))
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "cell.gds"
        write_library(lib, p)
        return hashlib.sha256(p.read_bytes()).hexdigest()


@functools.lru_cache(maxsize=None)
def _drawing(cell: str) -> str:
    return drawing_digest(cell)


@functools.lru_cache(maxsize=None)
def _models() -> str:
    from ..records import _tree_digest
    from ..signoff.common import pdk, pdk_root
    return _tree_digest(pdk_root() / pdk(), MODELS)


def _tools() -> dict:
    from ..records import tool_versions
    v = tool_versions()
    return {"magic": v["magic"], "ngspice": v["ngspice"]}


def made_with(cell: str, kind: str = "clocked", drawing: str | None = None) -> dict:
    """What an entry of `cell` made now would carry (MADE_WITH's parts).
    kind: 'clocked' (the four-phase bench at RECORD_ACCURACY), 'static'
    (charz.static's table run) or 'additivity' (the mixed block: `cell` is
    ignored, every cell of the block is drawn). drawing: the digest of a
    drawing to use in place of the library's (a copy drawn differently)."""
    tools = _tools()
    out = {"extraction": _sources_digest(EXTRACTION_SOURCES), "magic": tools["magic"],
           "models": _models(), "ngspice": tools["ngspice"]}
    if kind == "clocked":
        out |= {"drawing": drawing or _drawing(cell), "driver_drawing": _drawing(BUF_CELL),
                "bench": _sources_digest(BENCH_SOURCES), "options": RECORD_ACCURACY.options()}
    elif kind == "static":
        from .static import T_STOP
        out |= {"drawing": drawing or _drawing(cell), "bench": _sources_digest(STATIC_SOURCES),
                "options": {"reltol": 1e-4, "abstol": 1e-15, "chgtol": 1e-17, "step": "5 ps",
                            "tstop_s": T_STOP}}
    elif kind == "additivity":
        from .additivity import block_cells
        cells = sorted({i.cell for i in block_cells()} | {BUF_CELL})
        h = hashlib.sha256()
        for c in cells:
            h.update(c.encode() + b"\0" + _drawing(c).encode() + b"\0")
        out |= {"drawing": drawing or h.hexdigest(), "bench": _sources_digest(ADDITIVITY_SOURCES),
                "options": {"deck": "charz.additivity.write_deck"}}
    else:
        raise ValueError(f"kind {kind!r}")
    return out


def stale(recorded, now: dict) -> str | None:
    """None when an entry's `made_with` equals `now`; else the name of the
    first part that differs (MADE_WITH's wording)."""
    if not isinstance(recorded, dict):
        return "what made it is not recorded"
    for k, what in MADE_WITH.items():
        if k in now and recorded.get(k) != now[k]:
            return f"{what} differ{'' if what.endswith('s') else 's'}"
    return None


# ------------------------------------------------------------------ files

def path(cell: str, root: Path | None = None) -> Path:
    return Path(root or RECORD_DIR) / f"{cell}.json"


def _clean_result(r: Result) -> dict:
    d = asdict(r)
    # machine paths: a record is the same file on every machine
    d["raw"] = ""
    d["netlist"] = ""
    return d


def _dump(doc: dict) -> str:
    """One result per line: small diffs when a cell is characterised again."""
    head = {k: v for k, v in doc.items() if k != "corners"}
    lines = ["{"]
    for k, v in head.items():
        lines.append(f" {json.dumps(k)}: {json.dumps(v)},")
    lines.append(' "corners": {')
    cs = list(doc["corners"].items())
    for i, (corner, ent) in enumerate(cs):
        lines.append(f"  {json.dumps(corner)}: {{")
        lines.append(f"   \"made_with\": {json.dumps(ent['made_with'], sort_keys=True)},")
        lines.append(f"   \"cpu_s\": {json.dumps(ent['cpu_s'])},")
        rs = ent["results"]
        lines.append("   \"results\": [")
        for j, r in enumerate(rs):
            lines.append("    " + json.dumps(r, sort_keys=True) + ("," if j < len(rs) - 1 else ""))
        lines.append("   ]")
        lines.append("  }" + ("," if i < len(cs) - 1 else ""))
    lines.append(" }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_cell(cell: str, kind: str, corners: dict, root: Path | None = None) -> Path:
    """Write one cell's file: corners = {corner: {'made_with', 'cpu_s',
    'results': [Result or StaticResult or dict]}} (a corner not given keeps
    what the file had). Atomic: a reader sees the old file or the new."""
    p = path(cell, root)
    p.parent.mkdir(parents=True, exist_ok=True)
    old = {}
    if p.exists():
        try:
            old = json.loads(p.read_text()).get("corners", {})
        except (json.JSONDecodeError, AttributeError):
            old = {}
    merged = dict(old)
    for k, ent in corners.items():
        rs = [(_clean_result(r) if isinstance(r, Result) else asdict(r) if isinstance(r, StaticResult) else r)
              for r in ent["results"]]
        merged[k] = {"made_with": ent["made_with"], "cpu_s": round(float(ent["cpu_s"]), 1), "results": rs}
    order = [k for k in CORNERS if k in merged] + sorted(k for k in merged if k not in CORNERS)
    doc = {"schema": SCHEMA, "cell": cell, "kind": kind,
           "written_by": "busizer characterise (busizer.charz.library_run); never edited by hand",
           "corners": {k: merged[k] for k in order}}
    tmp = p.with_suffix(f".json.{os.getpid()}.tmp")
    tmp.write_text(_dump(doc))
    os.replace(tmp, p)
    return p


def read(cell: str, root: Path | None = None) -> dict:
    """One cell's file, parsed and validated (validate()); BusizerError, one
    line, when it is missing or garbled."""
    p = path(cell, root)
    if not p.exists():
        raise BusizerError(f"characterisation record: no entry for {cell} ({p.name} is missing): {FIX}")
    try:
        doc = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise BusizerError(f"characterisation record: {p.name} is not JSON ({e.msg if hasattr(e, 'msg') else e}, "
                           f"line {getattr(e, 'lineno', '?')}): {FIX}") from None
    problems = validate(cell, doc)
    if problems:
        raise BusizerError(problems[0])
    return doc


# ------------------------------------------------------------------ checks

_RESULT_FIELDS = {f.name: f for f in fields(Result)}
_REQUIRED = [f.name for f in fields(Result) if f.default is MISSING and f.default_factory is MISSING]
_STATIC_FIELDS = {f.name: f for f in fields(StaticResult)}
_NUMBERS = {"ramp_ns", "period_ns", "vdd", "temp_c", "energy_fj", "energy_pc_fj", "energy_vpwr_fj",
            "energy_drivers_fj", "energy_loads_fj", "energy_fj_min", "energy_fj_max", "leakage_nw",
            "sim_seconds", "extra_load_ff"}
_OPTIONAL_NUMBERS = {"settle_ns_max", "settle_ns_mean", "swing_v_min", "reset_hi_v_max", "reset_lo_v_max",
                     "pc_cap_ff", "energy_own_fj", "energy_drawn_fj", "energy_returned_fj", "energy_in_fj",
                     "energy_out_fj", "energy_toggle_fj", "energy_quiet_fj"}


def _is_num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _bad_numbers(obj, where: str) -> str | None:
    """The first value in a nested dict/list of numbers that is not a finite number."""
    if isinstance(obj, dict):
        for k, v in obj.items():
            b = _bad_numbers(v, f"{where}.{k}")
            if b:
                return b
        return None
    if isinstance(obj, list):
        for i, v in enumerate(obj):
            b = _bad_numbers(v, f"{where}[{i}]")
            if b:
                return b
        return None
    if obj is None or _is_num(obj):
        return None
    return f"{where} = {obj!r}"


def expected_points(cell: str, corner: str, results: list[dict]) -> set[tuple[float, float]]:
    """(ramp ns, extra load fF) the library characterises `cell` at at
    `corner` (core._job's rule): every ramp at tt, the specified ramps
    elsewhere, the load stage alone at each; the heavier load at each
    specified ramp at which the load stage works (a failing one cuts the
    ramp, the heavier load is not run)."""
    ramps = RAMPS if corner == "tt" else tuple(r for r in RAMPS if r >= SPECIFIED_RAMPS[0] * 0.999)
    pts = {(round(r * 1e9, 3), 0.0) for r in ramps}
    works = {round(r["ramp_ns"], 3) for r in results if not r.get("extra_load_ff") and r.get("functional")}
    for cx in LOADS_FF[1:]:
        for r in ramps:
            if r >= SPECIFIED_RAMPS[0] * 0.999 and round(r * 1e9, 3) in works:
                pts.add((round(r * 1e9, 3), float(cx)))
    return pts


def _pairs(seq: list[str]) -> set[tuple[str, str]]:
    return {(a, b) for a, b in zip(seq, seq[1:] + seq[:1])}


def _check_clocked(cell: str, corner: str, rs: list, where: str) -> list[str]:
    out = []
    for i, r in enumerate(rs):
        if not isinstance(r, dict):
            return [f"{where}: result {i} is not an object: {FIX}"]
        miss = [k for k in _REQUIRED if k not in r]
        if miss:
            return [f"{where}: result {i} lacks {', '.join(miss[:3])}: {FIX}"]
        unknown = [k for k in r if k not in _RESULT_FIELDS]
        if unknown:
            return [f"{where}: result {i} has unknown field(s) {', '.join(unknown[:3])}: {FIX}"]
        for k in _NUMBERS:
            if not _is_num(r.get(k)):
                return [f"{where}: result {i} {k} = {r.get(k)!r} is not a number: {FIX}"]
        for k in _OPTIONAL_NUMBERS:
            if r.get(k) is not None and not _is_num(r[k]):
                return [f"{where}: result {i} {k} = {r[k]!r} is not a number: {FIX}"]
        for k in ("cin_ff", "arcs_ns", "margins_ns", "energy_per_vector", "leakage_nw_per_vector"):
            b = _bad_numbers(r.get(k), k)
            if b:
                return [f"{where}: result {i} {b} is not a number: {FIX}"]
        if not isinstance(r.get("functional"), bool) or not isinstance(r.get("violations"), list):
            return [f"{where}: result {i} has no verdict (functional, violations): {FIX}"]
        if r["cell"] != cell or r["corner"] != corner:
            return [f"{where}: result {i} is of {r['cell']} {r['corner']}: {FIX}"]
    got = {(round(r["ramp_ns"], 3), float(r["extra_load_ff"])) for r in rs}
    want = expected_points(cell, corner, rs)
    for ramp, cx in sorted(want - got):
        out.append(f"{where}: no point at ramp {ramp:g} ns, +{cx:g} fF: {FIX}")
    for ramp, cx in sorted(got - want):
        out.append(f"{where}: a point at ramp {ramp:g} ns, +{cx:g} fF that the library does not "
                   f"characterise: {FIX}")
    # every ordered pair of vectors, in every context, in each point
    m = cell_model(cell)
    labels = {"".join(str(b) for b in v.values()) for v in m.vectors()}
    want_pairs = {(a, b) for a in labels for b in labels}
    lib_seq = ["".join(str(b) for b in v.values()) for v in sequence(m)]
    for r in rs:
        ex = r.get("extra") or {}
        seq = ex.get("sequence")
        if not isinstance(seq, list) or _pairs(seq) != want_pairs or seq != lib_seq:
            out.append(f"{where} ramp {r['ramp_ns']:.3g} ns +{r['extra_load_ff']:g} fF: its sequence does "
                       f"not hold every ordered pair of input vectors once: {FIX}")
        ctx = ex.get("contexts")
        want_ctx = set(contexts_of(m))
        if len(want_ctx) > 1 and (not isinstance(ctx, dict) or set(ctx) != want_ctx):
            out.append(f"{where} ramp {r['ramp_ns']:.3g} ns +{r['extra_load_ff']:g} fF: contexts "
                       f"{sorted(ctx) if isinstance(ctx, dict) else ctx} where the bench has {sorted(want_ctx)}: {FIX}")
    return out


def _check_static(cell: str, corner: str, rs: list, where: str) -> list[str]:
    if len(rs) != 1 or not isinstance(rs[0], dict):
        return [f"{where}: one static result expected, {len(rs)} found: {FIX}"]
    r = rs[0]
    miss = [k for k in _STATIC_FIELDS if k not in r]
    if miss:
        return [f"{where}: lacks {', '.join(miss[:3])}: {FIX}"]
    for k in ("cell_rise_ns", "cell_fall_ns", "rise_tran_ns", "fall_tran_ns", "cin_ff", "leakage_nw"):
        b = _bad_numbers(r[k], k)
        if b or r[k] is None:
            return [f"{where}: {b or k + ' = None'} is not a number: {FIX}"]
    if tuple(r["slews_ns"]) != SLEWS_NS or tuple(r["loads_ff"]) != STATIC_LOADS_FF:
        return [f"{where}: table axes {r['slews_ns']} x {r['loads_ff']} are not the library's "
                f"{list(SLEWS_NS)} x {list(STATIC_LOADS_FF)}: {FIX}"]
    return []


def _check_additivity(rs: list, where: str) -> list[str]:
    want = {f"{r * 1e9:.3g}" for r in SPECIFIED_RAMPS}
    if len(rs) != 1 or not isinstance(rs[0], dict) or set(rs[0]) != want:
        return [f"{where}: the block's figures at ramps {sorted(want)} ns expected: {FIX}"]
    for rk, g in rs[0].items():
        if not isinstance(g, dict) or not _is_num(g.get("block_fj")) or not isinstance(g.get("function"), int):
            return [f"{where}: ramp {rk} ns: block_fj or function is not a number: {FIX}"]
    return []


def validate(cell: str, doc) -> list[str]:
    """Every problem of one cell's parsed file, one line each ([] when it
    holds every point the library characterises, with numbers)."""
    name = path(cell).name
    if not isinstance(doc, dict) or doc.get("schema") != SCHEMA or not isinstance(doc.get("corners"), dict):
        return [f"characterisation record: {name} is not a record of schema {SCHEMA}: {FIX}"]
    if doc.get("cell") != cell:
        return [f"characterisation record: {name} holds {doc.get('cell')!r}, not {cell}: {FIX}"]
    kind = doc.get("kind")
    out = []
    for k in (("tt",) if kind == ADDITIVITY else CORNERS):
        where = f"characterisation record: {cell} {k}"
        ent = doc["corners"].get(k)
        if ent is None:
            out.append(f"characterisation record: no entry for {cell} {k}: {FIX}")
            continue
        if not isinstance(ent, dict) or not isinstance(ent.get("results"), list) \
                or not isinstance(ent.get("made_with"), dict):
            out.append(f"{where}: the entry has no results or no made_with: {FIX}")
            continue
        if kind == "clocked":
            out += _check_clocked(cell, k, ent["results"], where)
        elif kind == "static":
            out += _check_static(cell, k, ent["results"], where)
        elif kind == ADDITIVITY:
            out += _check_additivity(ent["results"], where)
        else:
            return [f"characterisation record: {name} has kind {kind!r}: {FIX}"]
    return out


def stale_entries(cells=None, root: Path | None = None, now=None) -> list[str]:
    """One line per entry made with something other than this checkout,
    PATH and kit would use now (or per missing or garbled file). now:
    {cell: made_with} to compare with in place of made_with(cell)."""
    out = []
    for cell in cells or library_cells():
        try:
            doc = read(cell, root)
        except BusizerError as e:
            out.append(str(e))
            continue
        cur = (now or {}).get(cell) or made_with(cell, doc["kind"])
        for k, ent in doc["corners"].items():
            why = stale(ent.get("made_with"), cur)
            if why:
                out.append(f"characterisation record: {cell} {k} is stale ({why}): {FIX}")
    return out


def digest(cells) -> str:
    """sha256 over the record files of `cells` (names and bytes): which
    record a report compared (benchmarks/record_convergence.py)."""
    h = hashlib.sha256()
    for c in sorted(cells):
        p = path(c)
        h.update(c.encode() + b"\0" + (p.read_bytes() if p.exists() else b"absent") + b"\0")
    return h.hexdigest()


# ------------------------------------------------------------------ reading

def clocked_cells() -> list[str]:
    from .netlists import available_cells
    return list(available_cells())


def library_cells() -> list[str]:
    """Every file the record holds: the clocked cells, the static cells
    with tables, the additivity block."""
    return clocked_cells() + list(STATIC_CHARZ_CELLS) + [ADDITIVITY]


def results(cell: str, corner: str, root: Path | None = None) -> list[Result]:
    doc = read(cell, root)
    return [Result(**r) for r in doc["corners"][corner]["results"]]


def static_result(cell: str, corner: str, root: Path | None = None) -> StaticResult:
    doc = read(cell, root)
    return StaticResult(**doc["corners"][corner]["results"][0])


def additivity(root: Path | None = None) -> dict:
    """{ramp ns: the block measured whole} (charz.additivity.block_figures)."""
    doc = read(ADDITIVITY, root)
    return {k: v for k, v in doc["corners"]["tt"]["results"][0].items()}
