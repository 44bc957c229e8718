"""One sizing point of one PFAL cell, measured after layout: the generator
draws the cell with the point's widths, Magic extracts it with the library's
flow (capacitance counted once), and the library's characterisation bench
simulates every input vector at every ramp in one ngspice session per corner
and load. Nothing here is a model: every number comes from the extracted
netlist."""
from __future__ import annotations

import dataclasses
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import names
from ..charz.bench import LOADS_FF
from ..charz.clock import RAMPS, SPECIFIED_RAMPS
from ..sizing import Sizing

FAST, MID, SLOW = RAMPS          # 1, 3.16, 10 ns


@dataclass
class Point:
    cell: str                     # 'pfal_xor2_1'
    tree_w_nm: int
    latch_n_w_nm: int
    load_p_w_nm: int
    width_um: float = 0.0
    area_um2: float = 0.0
    energy_fj: dict = field(default_factory=dict)     # 'tt 3.16' -> fJ per cycle (load stage)
    energy_nb_fj: dict = field(default_factory=dict)  # the same, its bench drivers' and loads' PC
    settle_fast_ns: float | None = None               # tt, 1 ns ramp, worst over vectors
    fails: dict = field(default_factory=dict)         # 'tt 1 +0' -> violations (0 = works)
    checked: list = field(default_factory=list)       # corner/load sets simulated
    seconds: dict = field(default_factory=dict)       # draw, extract, simulate
    error: str = ""
    pruned: bool = False          # checks stopped: already failing more points than the best

    @property
    def sizing(self) -> Sizing:
        return Sizing(self.tree_w_nm, self.latch_n_w_nm, self.load_p_w_nm)

    @property
    def key(self) -> str:
        return self.sizing.key()

    @property
    def own_fj(self) -> float:
        """The cell's dissipation per cycle at the middle ramp, tt, load
        stage (own PC and VPWR, plus what flows in through its inputs, minus
        what flows out through its outputs: the Liberty's figure)."""
        return self.energy_fj.get(f"tt {MID * 1e9:.3g}", float("inf"))

    @property
    def objective_fj(self) -> float:
        """The objective: the cell's dissipation per cycle (tt, 3.16 ns, load
        stage). It is the heat the cell makes, whatever its neighbours push
        into its rails (the energy its own power clock draws is not: with
        four loads an x2's own net falls below zero while its loads pay), and
        it adds up over a block, so it ranks by what a block spends because
        of the cell. The drivers' and loads' own energies (energy_nb_fj)
        are kept for information."""
        k = f"tt {MID * 1e9:.3g}"
        return self.energy_fj.get(k, float("inf"))

    @property
    def n_fails(self) -> int:
        """Promised points (corner, ramp, load) at which the cell fails."""
        return sum(1 for v in self.fails.values() if v)


def _label(corner: str, ramp: float, load: float) -> str:
    return f"{corner} {ramp * 1e9:.3g} +{load:g}"


# What each check simulates: (corner, ramps, loads). "tt" gives the
# objective, the settling at the fastest ramp and function at every ramp;
# the rest are the constraints: the specified ramps at ss and ff with both
# loads, and the Liberty's second load point at tt.
CHECKS = {
    "ss": ("ss", SPECIFIED_RAMPS, LOADS_FF),       # first: where most points fail
    "tt": ("tt", RAMPS, (0.0,)),
    "tt+load": ("tt", SPECIFIED_RAMPS, (LOADS_FF[1],)),
    "ff": ("ff", SPECIFIED_RAMPS, LOADS_FF),
}
# Every promised (corner, ramp, load) point: tt at 1, 3.16 and 10 ns, ss and
# ff at 3.16 and 10 ns, each with the load stage and with the Liberty's
# second load point (tt's 1 ns with the load stage alone).
FULL = tuple(CHECKS)


def bench_stage(cell: str) -> Sizing:
    """The sizing of the bench's driver and load stage for sizing `cell`:
    pfal_buf_1 itself is sized among default bufs, every other cell among
    the pfal_buf_1 the record holds (so a second run of the loop on the buf
    measures what the first did)."""
    from ..charz.bench import BUF_CELL
    from ..sizing import DRIVES, for_cell
    base, drive = names.pfal_base(BUF_CELL)
    return DRIVES[drive] if cell == BUF_CELL else for_cell(base, drive)


def bench_digest(cell: str) -> str:
    """What a point's numbers depend on besides its own widths: busizer's
    sources (the sizing record aside) and the sizing of the bench's driver
    and load stage."""
    import hashlib
    from ..records import PACKAGE, _SUFFIXES
    from ..sizing import RECORD
    h = hashlib.sha256()
    for f in sorted(PACKAGE.rglob("*")):
        if f.is_file() and f.suffix in _SUFFIXES and "__pycache__" not in f.parts and f != RECORD:
            h.update(str(f.relative_to(PACKAGE)).encode() + b"\0" + f.read_bytes() + b"\0")
    h.update(bench_stage(cell).key().encode())
    return h.hexdigest()[:24]


def _draw(cell: str, sizing: Sizing):
    from ..layout.generator import CellLayout, CellSpec
    from ..pfal import pfal_circuit
    base, _ = names.pfal_base(cell)
    top = names.full(cell)
    circ = pfal_circuit(base, sizing)
    circ = dataclasses.replace(circ, name=top, devices=list(circ.devices))
    return CellLayout(CellSpec(top, circ)).draw().cell


def _bench_netlist(cell: str, workdir: Path) -> Path | None:
    """The bench stage's extracted netlist when it is not the library's
    pfal_buf_1 (None: the library's)."""
    from ..charz.bench import BUF_CELL
    from ..charz.netlists import extract_drawn
    from ..sizing import for_cell
    s = bench_stage(cell)
    if s == for_cell(*names.pfal_base(BUF_CELL)):
        return None
    d = Path(workdir) / "_bench" / s.key()
    return extract_drawn(_draw(BUF_CELL, s), names.full(BUF_CELL), d)["pex"]


def _load(path: Path, digest: str) -> Point | None:
    import json
    try:
        d = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    return Point(**d["point"]) if d.get("digest") == digest else None


def _save(path: Path, digest: str, p: Point) -> None:
    import json
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps({"digest": digest, "point": asdict(p)}, indent=1))
    tmp.replace(path)


def evaluate(cell: str, sizing: Sizing, workdir: Path, checks=("tt",), point: Point | None = None,
             max_fails: int | None = None) -> Point:
    """Draw, extract and simulate `cell` ('pfal_xor2_1') at `sizing`; run the
    named checks not yet in point.checked, in order, stopping (pruned) once
    the point fails more than max_fails promised points (it can then not
    beat a point that fails max_fails). Returns the (updated) point.
    Points are kept in workdir/<cell>/<key>/point.json with bench_digest():
    a later run on the same sources and bench stage resumes from them."""
    from ..charz.core import characterise
    from ..charz.netlists import extract_drawn
    from ..layout.cells import cell_width_nm
    from .. import template as T

    wd = Path(workdir) / cell / sizing.key()
    digest = bench_digest(cell)
    p = point or _load(wd / "point.json", digest) or \
        Point(cell, sizing.tree_w_nm, sizing.latch_n_w_nm, sizing.load_p_w_nm)
    if not p.error and (all(c in p.checked for c in checks)
                        or (max_fails is not None and p.n_fails > max_fails)):
        return p
    p.pruned = False
    top = names.full(cell)
    pex = wd / f"{top}.pex.spice"
    try:
        # drawn every time (about a second); extracted again only when the
        # drawing's bytes differ from the last extraction in this folder
        t0 = time.monotonic()
        gcell = _draw(cell, sizing)
        w = cell_width_nm(gcell)
        p.width_um, p.area_um2 = w / 1000, w * T.CELL_HEIGHT / 1e6
        p.seconds["draw"] = time.monotonic() - t0
        t0 = time.monotonic()
        extract_drawn(gcell, top, wd)
        bench = _bench_netlist(cell, workdir)
        p.seconds["extract"] = time.monotonic() - t0
        for name in checks:
            if name in p.checked:
                continue
            if max_fails is not None and p.n_fails > max_fails:
                p.pruned = True
                break
            corner, ramps, loads = CHECKS[name]
            t0 = time.monotonic()
            res = characterise(cell, corner, ramps, dut_netlist=pex, tag=f"size.{sizing.key()}",
                               save=False, log=None, loads=loads, leakage=False, buf_netlist=bench)
            p.seconds[f"sim {name}"] = time.monotonic() - t0
            for r in res:
                lab = _label(corner, r.ramp_ns * 1e-9, r.extra_load_ff)
                p.fails[lab] = len(r.violations)
                if not r.extra_load_ff:
                    p.energy_fj[f"{corner} {r.ramp_ns:.3g}"] = r.energy_fj
                    # the drivers' and loads' power clocks are shared by the
                    # bench's contexts (their sum); the cell's energy is the
                    # contexts' mean: put both per context
                    n = len(r.extra.get("contexts") or {"1": None})
                    p.energy_nb_fj[f"{corner} {r.ramp_ns:.3g}"] = (r.energy_drivers_fj + r.energy_loads_fj) / n
                if corner == "tt" and not r.extra_load_ff and abs(r.ramp_ns * 1e-9 - FAST) < 1e-12:
                    p.settle_fast_ns = r.settle_ns_max
            p.checked.append(name)
            _save(wd / "point.json", digest, p)
    except Exception as e:          # a point that cannot be drawn or simulated is kept, as failed
        p.error = f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}"[:200]
    return p
