"""Setup and hold of every clocked cell's data inputs against PC's rise,
searched in simulation (issue 18).

The library bench (bench.py) keeps its inputs' rails at 50 % one ramp
before PC at 50 % and falls them one ramp after: those are margins it kept,
not the cell's limits. Here the data edges are moved until the cell fails.

Bench of one search step (write_deck): the extracted cell with its load
stage alone (bench.fanout(cell) extracted pfal_buf_1 per output pair on the
next phase, as bench.write_deck loads it) and its data rails driven straight
by ideal sources shaped like the library bench's phase-1 drivers
(clock.FourPhaseClock.trapezoid one ramp before the cell's evaluate: the
1-rail rises over the ramp that ends where the cell evaluates, stays at VDD
through the cell's evaluate and falls through the cell's hold; the 0-rail
stays at 0). Ideal rails return to exactly 0 V, so the cell keeps its own
|Vtp| residue through its wait: the dearer of the bench's two contexts
(bench.CONTEXTS), the one the deep trees fail in. The vectors are the
library's sequence (bench.sequence: every ordered pair of vectors once),
applied cyclically with the last one as warm-up, as write_deck does.

Shifts (delta >= 0, in seconds):
  PFAL setup  the rising edge of every data 1-rail moves later by delta.
              Every data pin moves together: a path of a series/parallel
              pass tree closes with the last of its inputs to rise (and
              opens with the first to fall), so moving all of them is the
              worst case of moving any one; the same value is tabled on
              every pin. Allowed: delta up
              to one ramp (the rise then ends where the cell's evaluate
              ends). Extension when the cell still passes there: up to two
              ramps, the rise moving into the cell's hold and the fall
              following it at once.
  PFAL hold   the falling edge of every data 1-rail moves earlier by delta.
              Allowed: up to one ramp (the fall then starts where the rise
              ends, at the start of the cell's evaluate). Extension: up to
              two ramps, the fall cutting into the rise (a lower triangle;
              at two ramps the rail is 0 through the whole evaluate).
  conv setup  conv's static D changes at the start of the cell's wait
              before its cycle (bench.py, edge ramp/10); setup moves that
              change later, through PC's rise: allowed up to two ramps (the
              change at the end of the cell's evaluate), extension up to
              three (the end of its hold).
  conv hold   D's next change (at the start of the next wait) moves
              earlier, back to the start of PC's rise: allowed up to three
              ramps. There is no extension: at three ramps the cell
              evaluates the next vector's D.

A shift fails when any vector of the sequence (warm-up excluded) breaks
the library's functional limits on a dual-rail output (violations(): the
checks measure._measure makes with HOLD_HI_MIN, HOLD_LO_MAX, SWING_MIN and
RESET_MAX; its settling check cannot fail once the swing check passes).

Search (search()): one deck holds K copies of (cell + its own ideal
sources, supply and power clocks + its own loads), each at another shift,
so one ngspice run tests K shifts over the whole sequence (K =
copies_per_deck, from measurements). A coarse pass steps the allowed range
by COARSE_STEP ramps (setup, hold and the unshifted copy together), then
the extension where nothing failed; a fine pass narrows the bracket
between the last passing and the first failing coarse shift to FINE_STEP
ramps, in rounds of K shifts per edge that split it evenly. Where the cell
fails first is the result: a shift that passes again beyond it is noted,
never used.

Liberty numbers (ns; PC at 50 % the reference, the data edge at 50 %):
  setup = t(PC 50 %) - t(data rising 50 % at the largest passing shift) + margin
  hold  = t(data falling 50 % at the largest passing shift) - t(PC 50 %) + margin
margin (margin_ns) = one fine step + MARGIN_RAMP_FRAC of the ramp. The fine
step: pass is proven only on the search's grid and for the deck the shift
was simulated in; a copy's last digits depend on what shares its deck, and
first failures can be slight (conv_1 at tt, 3.16 ns: a 0-rail at 0.190 V
against 0.18 V one step past the last pass), so the tabled edge is kept one
step inside the last verified pass. The ramp share is an allowance, not a
measured bound: the ideal trapezoid stands for a real PFAL rail, whose edge
is rounder and carries a residue, and the Liberty constraint is indexed by
PC's transition only, not by the data rail's; 2 % of the ramp is 63 ps at
3.16 ns and 0.2 ns at 10 ns.
Negative setup or hold is legal Liberty and is kept.

The record (src/busizer/constraints_record.json, `busizer constraints
--write-record`, `make constraints`; constraints_record.py) holds every
clocked cell at every corner and tabled ramp with the digests of what it
was searched on (digests(): this file's source among them);
constraints_record.constraint() returns an entry or refuses a missing or
stale one. The record imports this search; the search never imports the
record.
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import BusizerError
from ..signoff.common import build_dir, run_key
from ..signoff.spice import corner_supply, lib_line, ngspice_batch, subckt_ports
from . import measure as ms
from .bench import BUF_CELL, BUF_TOP, fanout, pin_nodes, sequence
from .cellmodel import CellModel, cell_model
from .clock import FourPhaseClock
from .measure import Wave
from .raw import read_raw

# The fine step is the search's resolution and part of the margin (49 ps at
# 3.16 ns); a coarse step of eight fine ones asks the fewest shifts per edge
# of a coarse-then-fine search with that resolution (8 + 7 in one ramp).
COARSE_STEP = 1 / 8         # ramps between coarse shifts
FINE_STEP = 1 / 64          # ramps between fine shifts
MARGIN_RAMP_FRAC = 0.02     # the margin's share of the ramp, beside one fine step
# The allowed range and its extension, in ramps, per cell kind and edge
# (module docstring).
RANGES = {("pfal", "setup"): (1.0, 2.0), ("pfal", "hold"): (1.0, 2.0),
          ("conv", "setup"): (2.0, 3.0), ("conv", "hold"): (3.0, 3.0)}
EDGES = ("setup", "hold")
CONV_EDGE = 0.1             # conv's D edge, ramps (bench.py: ramp/10)


def margin_s(ramp: float) -> float:
    return (FINE_STEP + MARGIN_RAMP_FRAC) * ramp


def clocked_cells() -> list[str]:
    """The cells with a data input timed against PC: every drawn PFAL cell and conv."""
    from .netlists import available_cells
    return [c for c in available_cells() if cell_model(c).kind in ("pfal", "conv")]


@dataclass(frozen=True)
class Shift:
    edge: str         # "setup" or "hold"
    delta: float      # seconds, >= 0 (0: the library bench's own edges)


# ---------------------------------------------------------------- the edges

def pc50(te: float, r: float) -> float:
    return te + ms.DELAY_FRAC * r


def edge50(kind: str, sh: Shift, te: float, r: float) -> float:
    """Time at which the shifted data edge of the cycle evaluating at te
    crosses 50 %: the 1-rail's rise (setup) or fall (hold) for PFAL, conv's
    D change into this cycle (setup) or out of it (hold)."""
    d = sh.delta
    if kind == "conv":
        t_change = te - r + d if sh.edge == "setup" else te + 3 * r - d
        return t_change + CONV_EDGE * r / 2
    return te - r / 2 + d if sh.edge == "setup" else te + 1.5 * r - d


def liberty_ns(kind: str, sh: Shift, r: float, margin: float) -> float:
    """setup_rising / hold_rising (ns) of a cell whose largest passing shift is sh."""
    t = edge50(kind, sh, 0.0, r) - pc50(0.0, r)
    return ((-t if sh.edge == "setup" else t) + margin) * 1e9


def shift_for(kind: str, edge: str, value_ns: float, r: float, margin: float = 0.0) -> Shift:
    """The shift whose edge lies value_ns (less margin) from PC at 50 %: the
    inverse of liberty_ns, to build a bench from a tabled number."""
    base = liberty_ns(kind, Shift(edge, 0.0), r, 0.0) * 1e-9
    # setup falls and hold falls as delta grows, one for one
    return Shift(edge, base - (value_ns * 1e-9 - margin))


def pulse(te: float, r: float, vdd: float, sh: Shift) -> list[tuple[float, float]]:
    """(t, v) corners of one data 1-rail pulse for the cycle evaluating at te:
    the bench driver's trapezoid (rise over [te - r, te], fall over
    [te + r, te + 2r]) with its rise moved later or its fall earlier. The
    rail is min(rise, fall): a fall moved into the rise cuts the peak; a
    rise moved past the fall's start drags the fall along behind it."""
    a0 = te - r + (sh.delta if sh.edge == "setup" else 0.0)
    a1 = a0 + r
    b0 = te + r - sh.delta if sh.edge == "hold" else max(te + r, a1)
    b1 = b0 + r
    if b0 >= a1:
        return [(a0, 0.0), (a1, vdd), (b0, vdd), (b1, 0.0)]
    tx = (a0 + b1) / 2                       # where the rise meets the fall
    vx = vdd * (tx - a0) / r
    return [(a0, 0.0), (tx, vx), (b1, 0.0)] if vx > 0 else []


def _pwl(points) -> str:
    """ngspice PWL from (t, v) corners in time order; equal times must carry
    equal values (a pulse ending where the next one starts, both at 0)."""
    out = [(0.0, 0.0)]
    for t, v in points:
        if t <= out[-1][0] + 1e-16:
            if abs(v - out[-1][1]) > 1e-12:
                raise ValueError(f"PWL step at t={t}")
            continue
        out.append((t, v))
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in out) + ")"


# ---------------------------------------------------------------- the deck

def _n(s: str) -> str:
    return s.lower()


def write_deck(m: CellModel, dut_net: Path, buf_net: Path, corner: str, ramp: float,
               shifts: list[Shift], out: Path) -> dict:
    """One deck, one copy of (cell + sources + loads) per shift; the plan
    (cycles, nodes per copy) for violations()."""
    vdd, temp = corner_supply(corner)
    r = ramp
    ck = FourPhaseClock(r)
    T = ck.period
    order = sequence(m)
    seq = [order[-1]] + order                # warm-up, then the sequence
    # the warm-up's evaluate starts late enough for conv's D change moved
    # three ramps early, and every data pulse starts after t = 0
    t0 = 5 * r
    tes = [t0 + k * T for k in range(len(seq))]
    tstop = tes[-1] + T
    dut_ports = subckt_ports(dut_net, m.top)
    buf_ports = subckt_ports(buf_net, BUF_TOP)
    L = [f"* busizer constraints: {m.top} corner={corner} ramp={r:.4g} copies={len(shifts)}",
         lib_line(corner), f'.include "{Path(dut_net).resolve()}"']
    if Path(buf_net).resolve() != Path(dut_net).resolve():
        L.append(f'.include "{Path(buf_net).resolve()}"')
    pc2 = _pwl([p for te in tes for p in ck.trapezoid(te, vdd)])
    pc3 = _pwl([p for te in tes for p in ck.trapezoid(te + ck.shift(1), vdd)])
    L.append(f".temp {temp}")
    saves, copies = [], []
    for j, sh in enumerate(shifts):
        # every copy has its own supply and power-clock sources, so that a
        # copy is the same circuit whatever shares its deck (shared ones
        # cost the same: a deck's growth with its copies is in the time
        # steps, see copies_per_deck)
        nodes = {p: (n if n == "0" else f"{n}_{j}") for p, n in pin_nodes(m).items()}
        nodes.update({"VPWR": f"vdd_{j}", "VPB": f"vdd_{j}", "PC": f"pc2_{j}"})
        L += [f"Vdd_{j} vdd_{j} 0 {vdd}", f"Vpc2_{j} pc2_{j} 0 {pc2}", f"Vpc3_{j} pc3_{j} 0 {pc3}"]
        for x in m.inputs:
            if m.kind == "conv":
                pts, prev = [], 0.0
                for te, v in zip(tes, seq):
                    tc = te - r + (sh.delta if sh.edge == "setup" else -sh.delta)
                    pts += [(tc, prev), (tc + CONV_EDGE * r, v[x] * vdd)]
                    prev = v[x] * vdd
                pts.append((tstop, prev))
                L.append(f"V{nodes[x]} {nodes[x]} 0 {_pwl(pts)}")
                continue
            for rail, pol in ((x, 1), (x + "_N", 0)):
                pts = [p for te, v in zip(tes, seq) if v[x] == pol for p in pulse(te, r, vdd, sh)]
                L.append(f"V{nodes[rail]} {nodes[rail]} 0 {_pwl(pts)}")
        L.append(f"Xdut_{j} {' '.join(nodes[p] for p in dut_ports)} {m.top}")
        for y in m.outputs:
            for k in range(fanout(m.name)):
                bn = {"A": nodes[y], "A_N": nodes[y + "_N"], "Y": f"l_{_n(y)}_{j}_{k}",
                      "Y_N": f"l_{_n(y)}_n_{j}_{k}", "PC": f"pc3_{j}", "VPWR": f"vdd_{j}", "VPB": f"vdd_{j}",
                      "VGND": "0", "VNB": "0"}
                L.append(f"Xload_{_n(y)}_{j}_{k} {' '.join(bn[p] for p in buf_ports)} {BUF_TOP}")
            saves += [f"v({nodes[y]})", f"v({nodes[y + '_N']})"]
        copies.append({"edge": sh.edge, "delta": sh.delta, "nodes": nodes})
    # the library bench's solver and tolerances (bench.write_deck), its
    # largest step a fiftieth of the ramp
    L.append(".options klu reltol=1e-4 abstol=1e-14 chgtol=1e-17")
    L.append(".save " + " ".join(saves))
    L.append(f".tran {r / 100:.4g} {tstop:.9g} 0 {r / 50:.4g}")
    L.append(".end")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(L) + "\n")
    return {"ramp": r, "vdd": vdd, "copies": copies,
            "cycles": [{"t_eval": te, "vector": v, "warmup": k == 0}
                       for k, (te, v) in enumerate(zip(tes, seq))]}


def violations(plan: dict, m: CellModel, wave: Wave, nodes: dict) -> list[str]:
    """Every broken functional limit of one copy over the sequence (the
    dual-rail checks of measure._measure, with its limits and windows)."""
    vdd, r = plan["vdd"], plan["ramp"]
    out = []
    for cyc in plan["cycles"]:
        if cyc["warmup"]:
            continue
        te, v = cyc["t_eval"], cyc["vector"]
        f = m.function(v)
        lab = ms._vec_label(v)
        for y in m.outputs:
            yt, yf = f"v({nodes[y]})", f"v({nodes[y + '_N']})"
            hi, lo = (yt, yf) if f[y] else (yf, yt)
            vh, vl = wave(hi), wave(lo)
            h0, h1 = te + r, te + 2 * r
            hmin = wave.extreme(vh, h0, h1, np.min)
            lmax = wave.extreme(vl, h0, h1, np.max)
            sw = wave.extreme(vh - vl, te + 1.5 * r, h1, np.min)
            if hmin < ms.HOLD_HI_MIN * vdd:
                out.append(f"{lab}: {y} 1-rail min {hmin:.3f} V in hold < {ms.HOLD_HI_MIN * vdd:.2f} V")
            if lmax > ms.HOLD_LO_MAX * vdd:
                out.append(f"{lab}: {y} 0-rail max {lmax:.3f} V in hold > {ms.HOLD_LO_MAX * vdd:.2f} V")
            if sw < ms.SWING_MIN * vdd:
                out.append(f"{lab}: {y} swing {sw:.3f} V in hold < {ms.SWING_MIN * vdd:.2f} V")
            t_res = te + 4 * r - r / 20
            rh, rl = wave.at(hi, t_res), wave.at(lo, t_res)
            if max(rh, rl) > ms.RESET_MAX * vdd:
                out.append(f"{lab}: {y} reset rails {rh:.3f}/{rl:.3f} V > {ms.RESET_MAX * vdd:.2f} V")
    return out


def runs_dir() -> Path:
    return build_dir() / "constraints" / "runs"


def netlists(cell: str) -> tuple[Path, Path]:
    from .netlists import extracted_netlist
    return extracted_netlist(cell), extracted_netlist(BUF_CELL)


def simulate(cell: str, corner: str, ramp: float, shifts: list[Shift], keep_raw: bool = False) -> dict:
    """Run one deck of copies; {'violations': [list per copy], 'cpu_s':
    ngspice's CPU seconds, 'wall_s', 'dir': run folder}. The raw file is
    deleted after reading (a full search would keep gigabytes) unless
    keep_raw."""
    m = cell_model(cell)
    dut, buf = netlists(m.name)
    src = Path(__file__).read_bytes()
    key = run_key(dut, buf, corner, ramp, [(s.edge, round(s.delta, 15)) for s in shifts],
                  hashlib.sha256(src).hexdigest())
    wd = runs_dir() / f"{m.top}.{corner}.r{ramp * 1e9:.3g}" / key
    wd.mkdir(parents=True, exist_ok=True)
    deck, raw = wd / "constraints.spice", wd / "constraints.raw"
    plan = write_deck(m, dut, buf, corner, ramp, shifts, deck)
    raw.unlink(missing_ok=True)
    c0 = os.times()
    run = ngspice_batch(["-r", raw.name, deck.name], wd, log=wd / "constraints.ngspice.log")
    c1 = os.times()
    if run.returncode != 0 or not raw.exists():
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
        raise RuntimeError(f"ngspice failed on {deck} (rc={run.returncode}):\n{tail}")
    wave = Wave(read_raw(raw))
    if not keep_raw:
        raw.unlink()
    return {"violations": [violations(plan, m, wave, c["nodes"]) for c in plan["copies"]],
            "cpu_s": (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system),
            "wall_s": run.seconds, "dir": str(wd)}


# ---------------------------------------------------------------- the search

def copies_per_deck(m: CellModel) -> int:
    """K, the copies one deck holds. Measured (tt, one core; ngspice CPU
    per copy, start-up included): a deck's cost grows faster than its
    copies, because every copy's own events cut the common time step
    (pfal_maj3_1 at 3.16 ns: 4.6 s for one copy, 5.4 s per copy in 4,
    7.4 in 8, 14 in 16; pfal_fa_1 at 10 ns: 10.8, 12.8 in 2, 16.9 in 4).
    A small cell's cost is mostly ngspice's start-up (about 1 s), which
    copies share: pfal_buf_1 1.3 s alone, 0.5 in 4 or 8, 0.6 in 17;
    conv_1 1.3, 0.6 in 4, 0.7 in 8; pfal_xor2_1 1.9, 1.4 in 4, 1.7 in 8.
    So four copies for a sequence of up to 16 cycles, one for the 64-cycle
    sequences of three-input cells."""
    return 4 if len(sequence(m)) <= 16 else 1


def _decks(m, corner, r, shifts, k, acc) -> list[list[str]]:
    """Violations per shift, `k` shifts to a deck."""
    out = []
    for i in range(0, len(shifts), k):
        res = simulate(m.name, corner, r, shifts[i:i + k])
        acc["cpu_s"] += res["cpu_s"]
        acc["decks"] += 1
        acc["copies"] += len(shifts[i:i + k])
        out += res["violations"]
    return out


def search(cell: str, corner: str, ramp: float, log=None) -> dict:
    """Search setup and hold of `cell` at `corner` and `ramp`: the record's
    entry. Shifts are counted in fine steps (FINE_STEP ramps): the coarse
    pass steps COARSE_STEP / FINE_STEP of them over the allowed range (the
    extension after it when nothing failed), and the fine pass narrows the
    bracket between the last passing and the first failing coarse shift to
    one fine step, in rounds of K shifts per edge that split the bracket
    evenly (K = copies_per_deck: one round for K >= 7, bisection for K = 1)."""
    m = cell_model(cell)
    if m.kind not in ("pfal", "conv"):
        raise BusizerError(f"{cell}: no data input timed against PC (setup/hold apply to PFAL cells and conv)")
    r, k = ramp, copies_per_deck(m)
    say = log or (lambda s: None)
    acc = {"cpu_s": 0.0, "decks": 0, "copies": 0}
    c = round(COARSE_STEP / FINE_STEP)                 # fine steps per coarse step
    top = {e: round(RANGES[(m.kind, e)][0] / FINE_STEP) for e in EDGES}
    ext = {e: round(RANGES[(m.kind, e)][1] / FINE_STEP) for e in EDGES}
    lo = {e: 0 for e in EDGES}                # largest shift known to pass (fine steps)
    hi = {e: None for e in EDGES}             # the first shift that fails
    notes = {e: [] for e in EDGES}
    extended = {e: False for e in EDGES}
    worst = {}

    def run(points: dict, label: str, nominal: bool = False):
        """Simulate {edge: [shifts in fine steps]}; update lo/hi; the nominal copy's violations."""
        shifts = ([Shift("setup", 0.0)] if nominal else []) + \
                 [Shift(e, n * FINE_STEP * r) for e in EDGES for n in points.get(e, [])]
        viols = _decks(m, corner, r, shifts, k, acc)
        say(f"{m.name} {corner} {r * 1e9:.3g} ns {label}: " + " ".join(
            f"{s.edge[0]}{s.delta / (FINE_STEP * r):.0f}{'F' if v else '.'}" for s, v in zip(shifts, viols)))
        at = 1 if nominal else 0
        for e in EDGES:
            pts = points.get(e, [])
            vs = viols[at:at + len(pts)]
            at += len(pts)
            i = next((j for j, v in enumerate(vs) if v), None)
            if i is None:
                lo[e] = max([lo[e]] + pts)
                continue
            again = [n for n, v in zip(pts[i:], vs[i:]) if not v]
            if again:
                notes[e].append(f"{label}: passes again at {', '.join(str(n) for n in again)} fine steps "
                                f"beyond the first failure at {pts[i]}")
            hi[e], worst[e] = pts[i], vs[i][:3]
            lo[e] = max([lo[e]] + pts[:i])
        return viols[0] if nominal else None

    bad = run({e: list(range(c, top[e] + 1, c)) for e in EDGES}, "coarse", nominal=True)
    if bad:
        return _entry(m, corner, r, None, acc, notes, extended,
                      status=f"fails with the library's own edges: {'; '.join(bad[:3])}")
    more = {e: list(range(top[e] + c, ext[e] + 1, c)) for e in EDGES if hi[e] is None}
    more = {e: p for e, p in more.items() if p}
    for e in more:
        extended[e] = True
        notes[e].append(f"passes at the largest shift the waveform allows ({top[e] * FINE_STEP:g} ramps): "
                        f"extended to {ext[e] * FINE_STEP:g} ramps")
    if more:
        run(more, "extension")
    rnd = 0
    while any(hi[e] is not None and hi[e] - lo[e] > 1 for e in EDGES):
        rnd += 1
        pts = {}
        for e in EDGES:
            if hi[e] is not None and hi[e] - lo[e] > 1:
                span = hi[e] - lo[e]
                pts[e] = sorted({lo[e] + int(i * span / (k + 1) + 0.5) for i in range(1, k + 1)}
                                - {lo[e], hi[e]})
        run(pts, f"fine {rnd}")
    for e in EDGES:
        if hi[e] is None:
            notes[e].append(f"no failing shift up to {ext[e] * FINE_STEP:g} ramps: the tabled value is "
                            "a bound the search could not pass")
    return _entry(m, corner, r, (lo, hi), acc, notes, extended, worst=worst)


def _entry(m, corner, r, found, acc, notes, extended, status="ok", worst=None) -> dict:
    step = FINE_STEP * r
    ent = {"status": status, "ramp_ns": r * 1e9, "margin_ns": margin_s(r) * 1e9, "fine_step_ns": step * 1e9,
           "copies_per_deck": copies_per_deck(m), "decks": acc["decks"], "copies": acc["copies"],
           "ngspice_cpu_s": round(acc["cpu_s"], 1), "digests": dict(digests(m.name))}
    for e in EDGES:
        if found is None:
            ent[e] = None
            continue
        lo, hi = found
        ent[e] = {
            "ns": liberty_ns(m.kind, Shift(e, lo[e] * step), r, margin_s(r)),
            "pass_shift_ns": lo[e] * step * 1e9,
            "fail_shift_ns": None if hi[e] is None else hi[e] * step * 1e9,
            "allowed_shift_ns": RANGES[(m.kind, e)][0] * r * 1e9,
            "extended": extended[e], "notes": notes[e],
            "first_failure": (worst or {}).get(e, []),
        }
    return ent


# ---------------------------------------------------------------- the record

def _stamp(cell: str) -> str:
    """The digest of what the cell's netlist was extracted from (its GDS
    bytes and the extraction flow's sources; netlists.extraction writes it
    beside the netlist). The R+C netlist's own bytes are not reproducible:
    signoff/pex.py sums capacitors in Magic's card order, which changes from
    run to run, and a sixth digit can flip (pfal_xor2_1: two netlists in
    five extractions of the same GDS). The netlist's digest is recorded
    beside it, for reference, and not compared."""
    from .netlists import extraction
    ex = extraction(cell)
    return ex["lvs"].with_suffix(".sha256").read_text().strip()


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def limits() -> dict:
    return {"hold_hi_min": ms.HOLD_HI_MIN, "hold_lo_max": ms.HOLD_LO_MAX,
            "swing_min": ms.SWING_MIN, "reset_max": ms.RESET_MAX}


@functools.lru_cache(maxsize=None)
def digests(cell: str) -> dict:
    """What an entry was searched on; constraint() compares every key but
    the two netlists' own bytes (see _stamp). Once per process and cell:
    each extraction() call draws the cell again to digest its GDS."""
    dut, buf = netlists(cell)
    return {"cell_extraction": _stamp(cell), "buf_extraction": _stamp(BUF_CELL),
            "constraints_py": _sha(Path(__file__)),
            "limits": hashlib.sha256(json.dumps(limits(), sort_keys=True).encode()).hexdigest(),
            "cell_pex": _sha(dut), "buf_pex": _sha(buf)}


UNCHECKED = ("cell_pex", "buf_pex")


def ramp_key(ramp: float) -> str:
    return f"{ramp * 1e9:.3g}"
