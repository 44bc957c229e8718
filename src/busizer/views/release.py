"""`busizer views`: every view of every cell, from the drawn and simulated
cells:

  lib/busizer.lef                  LEF (SITE + MACROs), checked against the GDS
  lib/busizer__<pvt>.lib           characterised Liberty per corner
                                   (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)
  lib/busizer.v                    Verilog models with specify (tt numbers)
  datasheets/<cell>.md (+ PNGs)    one page per cell
  reports/characterisation.md      the summary table
  reports/unmet.md                 the one list of unmet figures
  reports/capacitance.md           node capacitance, schematic against layout

`busizer views` writes them into the checkout (`make views`); `busizer
views --check` (the last step of `make library`) writes them under
build/views/ and compares them with the committed ones. `busizer release`
packs a release and refuses while reports/unmet.md has a row, while an item
of the product statement (src/busizer/product.json) is not shown built by
the build and the views it packs, or while a file is missing.
GDS, extraction and waveforms stay under build/."""
from __future__ import annotations

import os
import subprocess
import time
from pathlib import Path

from .. import names
from ..cdl import write_atomic
from ..charz.clock import CORNERS, RAMPS, SPECIFIED_RAMPS, pvt
from ..errors import BusizerError
from ..signoff.common import build_dir
from .liberty_charz import CornerData, liberty_name, write_liberty

LIB_DIR = "lib"
DATASHEET_DIR = "datasheets"
REPORT = "reports/characterisation.md"
UNMET = "reports/unmet.md"
CAPACITANCE = "reports/capacitance.md"


def _views():
    from ..layout.cells import LAYOUT_CELLS
    from .library import build_views
    v = build_views(build_dir() / "views", LAYOUT_CELLS)
    if v.lef_problems:
        raise BusizerError(f"LEF does not match the GDS: {v.lef_problems[:3]}")
    return v


def hd_comparison(v, data) -> dict:
    """The static sky130_fd_sc_hd equivalents at tt, at the first specified
    ramp's period and the PFAL load stage's capacitance, from the kit's
    netlist and from its extracted layout, at activity 1 and 0.5
    (datasheets, unmet list): PFAL cell -> {(source, activity): HdResult}."""
    from concurrent.futures import ProcessPoolExecutor
    from ..hd_compare import ACTIVITIES, EQUIVALENTS, SOURCES, extracted_netlist, simulate
    period = 4 * SPECIFIED_RAMPS[0] * 1e9
    load = round(data["tt"].stage_load_pf() * 1000, 1) if "tt" in data else 2.0
    shorts = [s for s in EQUIVALENTS if names.full(names.pfal(s)) in v.cells]
    for s in shorts:                      # one Magic run per kit cell, before the pool
        extracted_netlist(EQUIVALENTS[s][0])
    runs = [(s, src, a) for s in shorts for src in SOURCES for a in ACTIVITIES]
    import multiprocessing
    from ..charz.core import _cpu_queue, _pin_worker
    jobs = len(os.sched_getaffinity(0))
    mp = multiprocessing.get_context("fork")
    # workers pinned one per core: ngspice runs sharing cores crawl (charz.core._pin_worker)
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        futs = [ex.submit(simulate, s, "tt", load_ff=load, period_ns=period, source=src, activity=a)
                for s, src, a in runs]
        hd: dict = {}
        for (s, src, a), f in zip(runs, futs):
            hd.setdefault(names.pfal(s), {})[(src, a)] = f.result()
    return hd


def render(root: Path, corners=CORNERS, views=None, charz_root=None, datasheets: bool = True,
           log=print) -> dict[str, Path]:
    """Write LEF, Liberty per corner, Verilog, datasheets and the reports from
    the committed characterisation record (charz_root: another record
    folder)."""
    import gdstk
    from ..layout.cells import LAYOUT_CELLS, circuit
    from .unmet import check_shippable, render as render_unmet, rows_for
    from .verilog import write_verilog
    root = Path(root)
    v = views or _views()
    order = list(v.cells.values())
    data = {k: CornerData(k, charz_root) for k in corners}
    check_shippable(data)
    out = {}
    lib = root / LIB_DIR
    lib.mkdir(parents=True, exist_ok=True)
    write_atomic(lib / "busizer.lef", v.lef.read_text())
    out["lef"] = lib / "busizer.lef"
    for k in corners:
        p = write_liberty(order, k, lib / f"{liberty_name(k)}.lib", charz_root)
        out[f"lib_{k}"] = p
        if log:
            log(f"[views] {p.name}")
    out["verilog"] = write_verilog([circuit(c) for c in LAYOUT_CELLS], lib / "busizer.v",
                                   timing=data.get("tt"))
    hd = hd_comparison(v, data)
    if datasheets:
        from .datasheet import write_datasheets
        write_datasheets(v.cells, data, root / DATASHEET_DIR, gdstk.read_gds(str(v.gds)), hd, log=log)
    out["report"] = write_report(root / REPORT, data)
    from . import capacitance
    write_atomic(root / CAPACITANCE, capacitance.markdown(
        capacitance.rows([c for c in LAYOUT_CELLS if c.startswith("pfal_")])))
    out["capacitance"] = root / CAPACITANCE
    from .unmet import measure_additivity
    add = measure_additivity(root)
    write_atomic(root / UNMET, render_unmet(rows_for(data, hd, views_root=root, additivity=add)))
    out["unmet"] = root / UNMET
    return out


def write_report(path: Path, data: dict) -> Path:
    from ..charz.bench import RECORD_ACCURACY
    L = ["# Characterisation summary", "",
         "Generated by `busizer views` (busizer.views.release) from the committed characterisation "
         "record (src/busizer/charz_record/, written by `make characterise` at reltol "
         f"{RECORD_ACCURACY.reltol:g} and a largest step of the ramp / {RECORD_ACCURACY.step_div}): "
         "ngspice runs of the "
         "Magic-extracted (R+C) cells under the four-phase trapezoidal power clock (period = 4 x ramp), "
         "each cell driven by extracted PFAL buf stages on the previous phase and loaded by one on the next. "
         "E = the cell's dissipation per cycle: energy drawn from its own PC and VPWR minus what they "
         "take back, plus what flows in through its input pins, minus what flows out through its output "
         "pins (0 V ammeters on every pin, every term over the same whole cycle), mean over the bench's "
         "sequence (every ordered pair of input vectors once) and both contexts: the Liberty's internal "
         "power, never negative; measured per cell it adds up over a block exactly, and how closely the "
         "Liberty's figures add up over a mixed block is a figure of reports/unmet.md. own = what the cell's PC and VPWR "
         "deliver and what they take back per cycle (drawn, returned), for information: their "
         "difference includes charge that the neighbours' trees exchange with the cell through their "
         "gate-channel capacitance, so it depends on what drives the cell and what it drives (with "
         "four loads an x2 cell's PC takes back more than it delivers). "
         "settle = start of evaluate to 90 % of the hold swing (worst vector); swing = "
         "smallest hold swing; func = every vector's rails equal the model in hold and both rails are "
         "below VDD/2 at the end of the wait. The library is specified for ramps of "
         f"{SPECIFIED_RAMPS[0] * 1e9:.3g} ns and slower; the 1 ns column is run at tt only and shown as "
         "measured. "
         "func +10 fF: the same check with 10 fF more on every output rail at each specified ramp "
         "(– where the load stage alone fails at that ramp: the ramp is cut, the heavier load not run). "
         "A FAIL at a specified ramp cuts that ramp (or that load) from the cell's tables in the "
         "corner's Liberty, and every FAIL is a row of reports/unmet.md. Corners: "
         + ", ".join(f"{k} = {pvt(k).tag} ({pvt(k).vdd:g} V, {pvt(k).temp_c:g} C)" for k in CORNERS)
         + "; the power clock swings to the corner's VDD. The sense latch's E is per cycle over a "
         "sequence in which Q changes in half the cycles; its Liberty tables the energy per change of Q.",
         ""]
    hdr = "| cell | corner | " + " | ".join(f"E {r * 1e9:.3g} ns (fJ)" for r in RAMPS) + \
        " | own drawn, returned " + " / ".join(f"{r * 1e9:.3g}" for r in RAMPS) + " ns (fJ)" + \
        " | settle (ns) at " + " / ".join(f"{r * 1e9:.3g}" for r in RAMPS) + \
        " | swing min (V) | func " + " / ".join(f"{r * 1e9:.3g}" for r in RAMPS) + \
        " | func +10 fF " + " / ".join(f"{r * 1e9:.3g}" for r in SPECIFIED_RAMPS) + " |"
    L += [hdr, "|" + "---|" * (hdr.count("|") - 1)]
    from ..charz.netlists import available_cells
    order = available_cells()
    cells = []
    for d in data.values():
        cells += [c for c in d.pfal if c not in cells]
    cells.sort(key=lambda c: order.index(c) if c in order else len(order))
    for c in cells:
        for k, d in data.items():
            rs = d.pfal.get(c)
            if not rs:
                continue
            base = {round(r.ramp_ns, 3): r for r in rs if not r.extra_load_ff}
            heavy = [r for r in rs if r.extra_load_ff]
            row = [base.get(round(r * 1e9, 3)) for r in RAMPS]
            e = " | ".join("–" if x is None else f"{x.energy_fj:.2f}" for x in row)
            e += " | " + " / ".join("–" if x is None or x.energy_drawn_fj is None
                                    else f"{x.energy_drawn_fj:.2f}, {x.energy_returned_fj:.2f}" for x in row)
            st = " / ".join("–" if x is None or x.settle_ns_max is None else f"{x.settle_ns_max:.2f}" for x in row)
            sw = min((x.swing_v_min for x in row if x and x.swing_v_min is not None), default=None)
            fu = " / ".join("–" if x is None else ("pass" if x.functional else "FAIL") for x in row)
            hx = {round(x.ramp_ns, 3): x for x in heavy}
            fh = " / ".join("–" if x is None else ("pass" if x.functional else "FAIL")
                            for x in (hx.get(round(r * 1e9, 3)) for r in SPECIFIED_RAMPS))
            L.append(f"| {c} | {pvt(k).tag} | {e} | {st} | {'–' if sw is None else f'{sw:.3f}'} | {fu} | {fh} |")
    st_cells = []
    for d in data.values():
        st_cells += [c for c in d.static if c not in st_cells]
    if st_cells:
        L += ["", "Static cells (input slew 0.2 ns, load 10 fF):", "",
              "| cell | corner | rise (ns) | fall (ns) | C in (fF) | leakage (nW) | func |",
              "|---|---|---|---|---|---|---|"]
        for c in st_cells:
            for k, d in data.items():
                s = d.static.get(c)
                if s:
                    L.append(f"| {c} | {pvt(k).tag} | {s.cell_rise_ns[1][1]:.3f} | {s.cell_fall_ns[1][1]:.3f} | "
                             f"{s.cin_ff:.2f} | {s.leakage_nw:.3f} | {'pass' if s.functional else 'FAIL'} |")
    write_atomic(path, "\n".join(L) + "\n")
    return path


def characterised() -> None:
    """Refuse a characterisation record that is missing, garbled or stale
    (charz.record): every view is rendered from it, and `make
    characterise` is what writes it."""
    from ..charz import record
    probs = record.stale_entries()
    if probs:
        raise BusizerError(f"{len(probs)} problem(s) of the characterisation record, first: {probs[0]}")
    print(f"[views] characterisation from the committed record ({record.RECORD_DIR.name}/, fresh)", flush=True)


def build(root: Path, corners=CORNERS, jobs: int | None = None) -> dict[str, Path]:
    """Check the committed characterisation record, then render every view from it."""
    t0 = time.monotonic()
    v = _views()
    characterised()
    out = render(root, corners, views=v)
    print(f"[views] done in {time.monotonic() - t0:.0f} s: " + ", ".join(str(p) for p in out.values()))
    return out


def compare_with_committed(repo: Path, out: dict[str, Path], gen_root: Path) -> list[str]:
    """The committed views against the ones just rendered under gen_root:
    LEF byte for byte, the rest after consistency.compare_text's stated
    normalisation; every datasheet page and its PNGs present."""
    from .consistency import check_committed, compare_text
    from .unmet import check_covered, parse
    probs = check_committed(repo, {k: p for k, p in out.items() if k == "lef" or k.startswith("lib_")
                                   or k == "verilog"})
    for rel in (REPORT, UNMET, CAPACITANCE):
        c = repo / rel
        probs += ([f"{rel} is not committed"] if not c.exists()
                  else compare_text(c.read_text(), (gen_root / rel).read_text(), rel))
    committed_unmet = (repo / UNMET).read_text() if (repo / UNMET).exists() else ""
    try:
        check_covered(parse((gen_root / UNMET).read_text()), parse(committed_unmet))
    except BusizerError as e:
        probs.insert(0, str(e))
    gen_sheets = sorted((gen_root / DATASHEET_DIR).glob("*.md"))
    committed = {p.name for p in (repo / DATASHEET_DIR).glob("*.md")}
    probs += [f"{DATASHEET_DIR}/{n} is not rendered any more" for n in sorted(committed - {p.name for p in gen_sheets})]
    for p in gen_sheets:
        c = repo / DATASHEET_DIR / p.name
        if not c.exists():
            probs.append(f"{DATASHEET_DIR}/{p.name} is not committed")
            continue
        probs += compare_text(c.read_text(), p.read_text(), p.name)
        for png in ("layout", "wave"):
            if f"{png}.png" in p.read_text() and not (repo / DATASHEET_DIR / f"{p.stem}.{png}.png").exists():
                probs.append(f"{DATASHEET_DIR}/{p.stem}.{png}.png is not committed")
    return probs


def check(repo: Path, corners=CORNERS, jobs: int | None = None) -> dict[str, Path]:
    """`busizer views --check`: render under build/views and compare with the
    committed views; record the result (`views`) for the tests."""
    from .. import records
    gen_root = build_dir() / "views"
    out = build(gen_root, corners, jobs)
    probs = compare_with_committed(Path(repo), out, gen_root)
    from .unmet import parse
    rows = parse(Path(out["unmet"]).read_text())
    records.save("views", {"paths": {k: str(p) for k, p in out.items()}, "problems": probs,
                           "unmet_rows": len(rows)})
    print(f"[views] {len(rows)} unmet figure(s) (reports/unmet.md)")
    if probs:
        raise BusizerError(f"{len(probs)} difference(s) between the committed views and the ones rendered "
                           f"now, first: {probs[0]}: fix the cause, or run `make views` and commit")
    print("[views] the committed views equal the ones rendered from this build")
    return out


def release(repo: Path, version: str, tag: bool = True, statement: dict | None = None) -> Path:
    """A tarball of LEF, Liberty, Verilog, CDL, GDS and datasheets under
    build/release/, and a git tag. Refused while reports/unmet.md has a row,
    while the product statement (or `statement`) has an item the build and
    the views to be packed do not show built, or while a file is missing."""
    import tarfile
    from .. import records
    from . import product
    from .unmet import parse
    rec = records.load("views")
    if rec["problems"]:
        raise BusizerError("release refused: the committed views differ from this build's: run `make library`")
    rendered = build_dir() / "views" / UNMET
    if not rendered.exists():
        raise BusizerError(f"release refused: {rendered} is missing: run `make library`")
    rows = parse(rendered.read_text())
    if rows:
        raise BusizerError(f"release refused: reports/unmet.md lists {len(rows)} unmet figure(s), first "
                           f"{rows[0].cell} {rows[0].corner}: {rows[0].what} ({rows[0].measured}): "
                           "meet them first")
    repo = Path(repo)
    # the list was rendered earlier; what is packed must show the product now
    missing = product.rows(repo, statement, repo=repo)
    if missing:
        m = missing[0]
        raise BusizerError(f"release refused: {len(missing)} item(s) of the product not built, first "
                           f"{m.where.rpartition(': ')[2]}: {m.measured}")
    files = {f"{LIB_DIR}/{f.name}": f for f in sorted((repo / LIB_DIR).iterdir())}
    files |= {f"{DATASHEET_DIR}/{f.name}": f for f in sorted((repo / DATASHEET_DIR).iterdir())}
    files |= {f"cdl/{names.LIBRARY}.cdl": build_dir() / "cdl" / f"{names.LIBRARY}.cdl",
              f"gds/{names.LIBRARY}.gds": build_dir() / "gds" / "busizer_cells.gds",
              UNMET: repo / UNMET, REPORT: repo / REPORT}
    missing = [str(f) for f in files.values() if not f.exists()]
    if missing:
        raise BusizerError(f"release refused: {missing[0]} is missing: run `make library`")
    out = build_dir() / "release" / f"{names.LIBRARY}-{version}.tar.gz"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    with tarfile.open(tmp, "w:gz") as t:
        for arc, f in files.items():
            t.add(f, arcname=f"{names.LIBRARY}-{version}/{arc}")
    if tag:
        r = subprocess.run(["git", "tag", f"v{version}"], cwd=repo, capture_output=True, text=True)
        if r.returncode:
            tmp.unlink()
            raise BusizerError(f"release refused: git tag v{version}: {r.stderr.strip()}")
    os.replace(tmp, out)
    print(f"[release] {out}")
    return out
