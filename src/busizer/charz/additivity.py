"""A mixed PFAL pipeline of extracted cells, simulated in one ngspice run,
with every pin of every cell on a 0 V ammeter; and a small Liberty reader for
the dissipation convention. `busizer characterise` measures the block whole
(block_figures, kept in the characterisation record), `busizer views` sets
those figures beside the Liberty it just rendered (measure_block; a miss is
a row of reports/unmet.md) and tests/test_additivity.py checks both.

The block under test (CORE; stage s on power-clock phase s mod 4, phase n+1
a quarter period behind phase n):

  S1  x1 = xor2_1(a, b)   g1 = and2_2(c, d)   k1 = buf_1(c)
  S2  fa_1(a=x1, b=g1, cin=k1) -> s2, co2   z2 = xor2_1(g1, k1)
      h2a = buf_1(g1)   h2b = buf_1(g1)     (g1: four PFAL loads)
  S3  buf_1 on s2, co2, z2

The harness around it is the library bench's, cell for cell: the inputs a b
c d come from pfal_buf_1 drivers fed by ideal dual-rail sources shaped like
a PFAL output, and every output the block does not read itself drives one
pfal_buf_1 load on the next phase (the Liberty's load stage), whose outputs
are left open as the bench's are. Harness cells are simulated and measured
like the rest but are not part of the block's sum.

The block appears twice (BLOCK): copy A behind one driver stage, copy B
behind two. In a pipeline a stage's |Vtp| residue survives when its
driver's rails were drained and is drained when they were not, so
neighbouring stages alternate between a cheap and a dear cycle (README,
"Power clock"); the Liberty's figure is the mean of the two (the bench's two
contexts). Copy A's stage-1 cells sit on the cheap side and its fa on the
dear side, copy B the other way round, so every cell of the block is
measured once on each side, as cells are in a block of any size.

Energy bookkeeping. Every cell has its own power-clock source and its own
VPWR source (VPB on it too; VGND and VNB are at 0 V and carry no energy),
and a 0 V ammeter between every signal pin and its net. A cell's
dissipation over a window is its own energy (PC and VPWR, drawn minus
returned) plus the energy flowing in through its pins (outputs count as
negative inflow). The whole deck's total is every PC and VPWR source plus
the ideal input sources; the block's total is its cells' own energy plus
what enters through its inputs minus what leaves through its outputs, which
is the sum of its cells' dissipation. Everything is integrated over the
same whole periods (one window for every cell): then, at every time point,
the cells' sum and the deck total are the same linear combination of saved
branch currents. KCL at a net that holds only voltage-source branches is a
linear row of the MNA system, so the identity holds to rounding. A cell's
figure over the common window differs from one over windows starting at its
own evaluate by the energy stored in it at the two ends, which does not
grow with the number of cycles.

The Liberty reader reads the dissipation tabled on each output pin
(internal_power related to PC, rise_power over PC transition x load, in pJ)
and, for comparison, the old convention's PC-pin rise_power."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..names import full
from ..signoff.common import build_dir, run_key
from ..signoff.spice import corner_supply, lib_line, ngspice_batch, subckt_ports
from .cellmodel import cell_model
from .clock import SPECIFIED_RAMPS, FourPhaseClock, pwl, pvt
from .measure import HOLD_HI_MIN, HOLD_LO_MAX, SWING_MIN, Wave
from .netlists import extracted_netlist
from .raw import read_raw

SEED = 18                 # numpy default_rng seed of the input data (issue 18)
WARMUP = 2                # whole periods before the measured window
CYCLES = 32               # measured periods (every stage evaluates once in each)
TERMINAL_CAP_FF = 0.0     # on every rail of a terminal output (the load stage's: open)
# The additivity gate: the sum of the cells' Liberty dissipation against the
# block's measured total (issue 18).
ADDITIVITY_TOL = 0.05
# Cells' measured dissipation + terminal capacitors against the block total:
# the same saved currents on both sides, differing only by KCL at the nets,
# which ngspice solves as linear rows, so by rounding (measured 6e-17 and
# 7e-17 of the total at 10 and 3.16 ns). 1e-9 leaves room for rounding over
# ~1e4 time points and ~200 terms and stays far below the smallest pin's
# energy (5e-4 fJ/cycle, 8e-6 of the total): a forgotten or double-counted
# ammeter fails it (test_conservation_catches_a_forgotten_pin).
CONSERVATION_TOL = 1e-9


@dataclass(frozen=True)
class Inst:
    name: str                 # instance name, also the key of its nodes
    cell: str                 # layout cell, e.g. "pfal_xor2_1"
    stage: int                # pipeline stage: power-clock phase stage % 4
    inputs: dict = field(default_factory=dict)    # logical input -> signal
    outputs: dict = field(default_factory=dict)   # logical output -> signal
    harness: bool = False     # a driver or load around the block, not summed


INPUTS = ("a", "b", "c", "d")
# (name, cell, stage, inputs, outputs) of the block under test; inputs a..d
CORE = (
    ("x1", "pfal_xor2_1", 1, {"A": "a", "B": "b"}, {"Y": "x1"}),
    ("g1", "pfal_and2_2", 1, {"A": "c", "B": "d"}, {"Y": "g1"}),
    ("k1", "pfal_buf_1", 1, {"A": "c"}, {"Y": "k1"}),
    ("f2", "pfal_fa_1", 2, {"A": "x1", "B": "g1", "CIN": "k1"}, {"SUM": "s2", "COUT": "co2"}),
    ("z2", "pfal_xor2_1", 2, {"A": "g1", "B": "k1"}, {"Y": "z2"}),
    ("h2a", "pfal_buf_1", 2, {"A": "g1"}, {"Y": "h2a"}),
    ("h2b", "pfal_buf_1", 2, {"A": "g1"}, {"Y": "h2b"}),
    ("s3", "pfal_buf_1", 3, {"A": "s2"}, {"Y": "s3"}),
    ("co3", "pfal_buf_1", 3, {"A": "co2"}, {"Y": "co3"}),
    ("z3", "pfal_buf_1", 3, {"A": "z2"}, {"Y": "z3"}),
)
COPIES = {"A": 1, "B": 2}      # copy -> driver stages between the ideal sources and the block


def _copy(tag: str, drivers: int) -> tuple[Inst, ...]:
    """One copy of the block behind `drivers` stages of pfal_buf_1, with a
    pfal_buf_1 load on every output the block does not read."""
    out = []
    for x in INPUTS:
        src = x                 # the ideal sources: shared by the copies
        for d in range(drivers):
            sig = f"{x}{tag}" if d == drivers - 1 else f"{x}{tag}p{d}"
            out.append(Inst(f"drv{tag}{d}_{x}", "pfal_buf_1", d, {"A": src}, {"Y": sig},
                            harness=True))
            src = sig
    shift = drivers - 1
    core = []
    for name, cell, stage, ins, outs in CORE:
        core.append(Inst(f"{name}{tag}", cell, stage + shift,
                         {p: f"{s}{tag}" for p, s in ins.items()},
                         {p: f"{s}{tag}" for p, s in outs.items()}))
    read = {s for i in core for s in i.inputs.values()}
    for i in core:
        for s in i.outputs.values():
            if s not in read:
                out.append(Inst(f"load_{s}", "pfal_buf_1", i.stage + 1, {"A": s}, {"Y": f"{s}_l"},
                                harness=True))
    return tuple(out) + tuple(core)


BLOCK = tuple(i for tag, d in COPIES.items() for i in _copy(tag, d))


def block_cells(block=BLOCK) -> list[Inst]:
    """The cells summed: the block under test, both copies, not its harness."""
    return [i for i in block if not i.harness]


def readers(block=BLOCK) -> dict[str, list[tuple[Inst, str]]]:
    """signal -> [(instance, logical input)] that read it."""
    out: dict = {}
    for i in block:
        for pin, sig in i.inputs.items():
            out.setdefault(sig, []).append((i, pin))
    return out


def terminals(block=BLOCK) -> list[str]:
    """Output signals no cell reads: the harness loads' outputs, left open
    as the library bench leaves its load stage's."""
    rd = readers(block)
    return [s for i in block for s in i.outputs.values() if s not in rd]


def data(n: int, seed: int = SEED) -> dict[str, list[int]]:
    """Seeded random bits: input -> one bit per cycle."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(n, len(INPUTS)))
    return {x: [int(b) for b in bits[:, j]] for j, x in enumerate(INPUTS)}


def expected(bits: dict[str, list[int]], block=BLOCK) -> dict[str, list[int]]:
    """Every signal's value in every cycle: the cells' functions
    (cellmodel) applied stage by stage; every stage of cycle k evaluates on
    cycle k's data (the block is four stages deep, one period)."""
    n = len(next(iter(bits.values())))
    val = {s: list(v) for s, v in bits.items()}
    for i in sorted(block, key=lambda i: i.stage):
        f = cell_model(i.cell).function
        outs = [f({p: val[s][k] for p, s in i.inputs.items()}) for k in range(n)]
        for y, s in i.outputs.items():
            val[s] = [o[y] for o in outs]
    return val


def _n(s: str) -> str:
    return s.lower()


def rails(sig: str) -> tuple[str, str]:
    """Net names of signal sig's true and false rails."""
    return f"n_{_n(sig)}", f"n_{_n(sig)}_n"


def pin_nets(i: Inst) -> dict[str, str]:
    """Port -> net of every signal pin of i."""
    m = {}
    for pins in (i.inputs, i.outputs):
        for p, s in pins.items():
            m[p], m[p + "_N"] = rails(s)
    return m


def stage_start(ck: FourPhaseClock, t0: float, stage: int, k: int) -> float:
    """Start of the evaluate ramp of a stage-`stage` cell in cycle k."""
    return t0 + ck.shift(stage % 4) + (stage // 4) * ck.period + k * ck.period


def write_deck(out: Path, ramp: float, corner: str = "tt", cycles: int = CYCLES,
               warmup: int = WARMUP, seed: int = SEED, block=BLOCK) -> dict:
    """The block's deck at one ramp; returns the plan (window, nodes, data)."""
    vdd, temp = corner_supply(corner)
    ck = FourPhaseClock(ramp)
    T, r = ck.period, ramp
    n = warmup + cycles
    bits = data(n, seed)
    t0 = T                      # one period of lead: the sources evaluate a phase before stage 0
    cells = sorted({i.cell for i in block})
    nets = {c: extracted_netlist(c) for c in cells}
    ports = {c: subckt_ports(nets[c], full(c)) for c in cells}
    L = [f"* busizer additivity block: {len(block)} cells, ramp {ramp * 1e9:.4g} ns, "
         f"{n} cycles, seed {seed}",
         lib_line(corner)]
    L += [f'.include "{nets[c].resolve()}"' for c in cells]
    L.append(f".temp {temp}")
    # ideal dual-rail sources, shaped like a PFAL output of phase 3 of the cycle before
    sources = []
    for x in INPUTS:
        t_rail, f_rail = rails(x)
        pts = {t_rail: [], f_rail: []}
        for k, b in enumerate(bits[x]):
            pts[t_rail if b else f_rail] += ck.trapezoid(stage_start(ck, t0, -1, k), vdd)
        for node, p in pts.items():
            L.append(f"Vin_{node} {node} 0 {pwl(p)}")
            sources.append(f"vin_{node}")
    am_pins, am_caps = {}, []
    for i in block:
        pts = []
        for k in range(n):
            pts += ck.trapezoid(stage_start(ck, t0, i.stage, k), vdd)
        L.append(f"Vpc_{i.name} pc_{i.name} 0 {pwl(pts)}")
        L.append(f"Vvp_{i.name} vp_{i.name} 0 {vdd}")
        node = {"VPWR": f"vp_{i.name}", "VPB": f"vp_{i.name}", "VGND": "0", "VNB": "0",
                "PC": f"pc_{i.name}"}
        for p, net in pin_nets(i).items():
            q = f"q_{i.name}_{_n(p)}"
            L.append(f"Vam_{i.name}_{_n(p)} {net} {q} 0")
            am_pins[(i.name, p)] = (f"vam_{i.name}_{_n(p)}", net)
            node[p] = q
        miss = [p for p in ports[i.cell] if p not in node]
        if miss:
            raise KeyError(f"{i.name} ({i.cell}): no node for port(s) {miss}")
        L.append(f"X{i.name} {' '.join(node[p] for p in ports[i.cell])} {full(i.cell)}")
    for s in terminals(block):
        for net in rails(s):
            if TERMINAL_CAP_FF:
                L += [f"Vam_cap_{net} {net} c_{net} 0", f"Cterm_{net} c_{net} 0 {TERMINAL_CAP_FF:g}f"]
                am_caps.append((f"vam_cap_{net}", net))
    all_nets = sorted({net for _, net in am_pins.values()})
    saves = [f"v({x})" for x in all_nets] + [f"i({a})" for a, _ in am_pins.values()]
    saves += [f"i({a})" for a, _ in am_caps] + [f"i({s})" for s in sources]
    for i in block:
        saves += [f"v(pc_{i.name})", f"i(vpc_{i.name})", f"i(vvp_{i.name})"]
    # the last stage's last hold, then its recover
    last = max(i.stage for i in block)
    tstop = stage_start(ck, t0, last, n - 1) + 3 * r
    # the library bench's solver settings and step limits (charz/bench.py)
    L.append(".options klu reltol=1e-4 abstol=1e-14 chgtol=1e-17")
    L.append(".save " + " ".join(saves))
    L.append(f".tran {r / 100:.4g} {tstop:.6g} 0 {r / 50:.4g}")
    L.append(".end")
    out = Path(out)
    out.write_text("\n".join(L) + "\n")
    t_a = t0 + warmup * T
    return {"deck": str(out), "ramp": ramp, "period": T, "t0": t0, "vdd": vdd, "corner": corner,
            "n": n, "warmup": warmup, "cycles": cycles, "window": (t_a, t_a + cycles * T),
            "bits": bits, "block": block,
            "pins": am_pins, "caps": am_caps, "sources": sources, "netlists": nets}


def run_dir(tag: str, ramp: float, corner: str, cycles: int, block=BLOCK) -> Path:
    """build/additivity/<tag>/<key>: keyed by the netlists' bytes and every
    option that changes what runs."""
    nets = [extracted_netlist(c) for c in sorted({i.cell for i in block})]
    key = run_key(*nets, ramp, corner, cycles, WARMUP, SEED, TERMINAL_CAP_FF, repr(block))
    d = build_dir() / "additivity" / tag / key
    d.mkdir(parents=True, exist_ok=True)
    return d


def simulate(ramp: float, corner: str = "tt", cycles: int = CYCLES, tag="block") -> tuple[dict, Wave]:
    """Write and run the deck (one ngspice thread, ngspice_batch); (plan, waves).
    The run folder is keyed by everything the run reads, and the deck is
    written afresh: a run whose deck and raw file are already there with a
    completed-stamp of that deck's digest is read, not run again (the views
    and the tests read one run)."""
    import hashlib
    wd = run_dir(tag, ramp, corner, cycles)
    plan = write_deck(wd / "block.spice", ramp, corner, cycles)
    raw, stamp = wd / "block.raw", wd / "block.done"
    digest = hashlib.sha256((wd / "block.spice").read_bytes()).hexdigest()
    if raw.exists() and stamp.exists() and stamp.read_text().strip() == digest:
        plan["seconds"] = 0.0
        return plan, Wave(read_raw(raw))
    raw.unlink(missing_ok=True)
    stamp.unlink(missing_ok=True)
    res = ngspice_batch(["-r", raw.name, "block.spice"], wd, log=wd / "ngspice.log")
    if res.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed on {wd / 'block.spice'} (see {wd / 'ngspice.log'})")
    stamp.write_text(digest + "\n")
    plan["seconds"] = res.seconds
    return plan, Wave(read_raw(raw))


# ---------------------------------------------------------------- energy

def energies(plan: dict, w: Wave) -> dict:
    """fJ per cycle over the plan's window: 'total' (every PC and VPWR
    source and the ideal sources), 'cells' {instance: dissipation},
    'own' {instance: PC + VPWR}, 'caps' (into the terminal capacitors),
    'sources' (the ideal sources alone)."""
    t_a, t_b = plan["window"]
    vdd, per = plan["vdd"], 1e15 / plan["cycles"]

    def e(p):
        return w.integral(p, t_a, t_b) * per

    own = {}
    for i in plan["block"]:
        own[i.name] = e(-w(f"v(pc_{i.name})") * w(f"i(vpc_{i.name})")) + e(-vdd * w(f"i(vvp_{i.name})"))
    pins = {k: e(w(f"v({net})") * w(f"i({am})")) for k, (am, net) in plan["pins"].items()}
    cells = {n: own[n] + sum(v for (m, _), v in pins.items() if m == n) for n in own}
    src = sum(e(-w(f"v({s[4:]})") * w(f"i({s})")) for s in plan["sources"])
    caps = sum(e(w(f"v({net})") * w(f"i({am})")) for am, net in plan["caps"])
    core = [i.name for i in block_cells(plan["block"])]
    return {"total": sum(own.values()) + src, "cells": cells, "own": own, "pins": pins,
            "caps": caps, "sources": src, "block": sum(cells[n] for n in core),
            "copies": {t: sum(cells[n] for n in core if n.endswith(t)) for t in COPIES}}


# ---------------------------------------------------------------- function

def function_violations(plan: dict, w: Wave) -> list[str]:
    """Every stage's every output in every cycle against its cell's function,
    at the library's levels (charz.measure): the 1-rail >= HOLD_HI_MIN VDD
    through hold, the 0-rail <= HOLD_LO_MAX VDD, the swing >= SWING_MIN VDD
    in the second half of hold."""
    ck = FourPhaseClock(plan["ramp"])
    r, vdd = plan["ramp"], plan["vdd"]
    want = expected(plan["bits"], plan["block"])
    out = []
    for i in plan["block"]:
        for y, s in i.outputs.items():
            t_rail, f_rail = rails(s)
            for k in range(plan["n"]):
                te = stage_start(ck, plan["t0"], i.stage, k)
                hi, lo = (t_rail, f_rail) if want[s][k] else (f_rail, t_rail)
                vh, vl = w(f"v({hi})"), w(f"v({lo})")
                hmin = w.extreme(vh, te + r, te + 2 * r, np.min)
                lmax = w.extreme(vl, te + r, te + 2 * r, np.max)
                sw = w.extreme(vh - vl, te + 1.5 * r, te + 2 * r, np.min)
                tag = f"{i.name} ({i.cell}) {y}={want[s][k]} cycle {k}"
                if hmin < HOLD_HI_MIN * vdd:
                    out.append((k, i.stage, f"{tag}: {hi} min {hmin:.3f} V in hold < {HOLD_HI_MIN * vdd:.2f} V"))
                if lmax > HOLD_LO_MAX * vdd:
                    out.append((k, i.stage, f"{tag}: {lo} max {lmax:.3f} V in hold > {HOLD_LO_MAX * vdd:.2f} V"))
                if sw < SWING_MIN * vdd:
                    out.append((k, i.stage, f"{tag}: swing {sw:.3f} V in hold < {SWING_MIN * vdd:.2f} V"))
    # in the order they happen: the first is the cause, what follows it
    # downstream its consequences
    return [v for _, _, v in sorted(out, key=lambda x: 4 * x[0] + x[1])]


# ---------------------------------------------------------------- the gate

def within(pred: float, total: float, tol: float = ADDITIVITY_TOL) -> bool:
    """|pred - total| <= tol * |total|."""
    return abs(pred - total) <= tol * abs(total)


# ---------------------------------------------------------------- Liberty

class LibertyLookupError(LookupError):
    """A figure the Liberty does not have (or not at this ramp or load)."""


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]
    var_1: str
    var_2: str | None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    max_capacitance: float | None = None
    rise_power: dict = field(default_factory=dict)     # related pin -> Table


def _floats(v) -> list[float]:
    """Numbers of an index attribute however the parser hands it over
    ('"1.8974, 6"', ['1.8974, 6'])."""
    s = str(v)
    for ch in '[]"\\\'':
        s = s.replace(ch, " ")
    return [float(x) for x in s.split(",") if x.strip()]


def _table(group, templates: dict) -> Table:
    tmpl = templates.get(str(group.args[0]).strip('"'), {})
    i1 = group.get("index_1")
    i2 = group.get("index_2")
    i1 = _floats(i1) if i1 is not None else tmpl.get("index_1")
    i2 = _floats(i2) if i2 is not None else tmpl.get("index_2")
    vals = [[float(x) for x in row] for row in group.get_array("values")]
    return Table(i1, i2, vals, tmpl.get("variable_1"), tmpl.get("variable_2"))


def read_liberty(path) -> dict[str, dict[str, Pin]]:
    """cell -> pin -> Pin (capacitances in pF, rise_power tables in pJ
    related to their pin), from the Liberty text (liberty-parser)."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.get_groups(kind):
            d = {}
            for k in ("variable_1", "variable_2"):
                if t.get(k) is not None:
                    d[k] = str(t.get(k)).strip('"')
            for k in ("index_1", "index_2"):
                if t.get(k) is not None:
                    d[k] = _floats(t.get(k))
            templates[str(t.args[0]).strip('"')] = d
    cells = {}
    for c in lib.get_groups("cell"):
        pins = {}
        for p in c.get_groups("pin"):
            name = str(p.args[0]).strip('"')
            pin = Pin(name, str(p.get("direction")).strip('"'))
            if p.get("capacitance") is not None:
                pin.capacitance = float(p.get("capacitance"))
            if p.get("max_capacitance") is not None:
                pin.max_capacitance = float(p.get("max_capacitance"))
            for ip in p.get_groups("internal_power"):
                rel = str(ip.get("related_pin") or "").strip('"')
                for t in ip.get_groups("rise_power"):
                    pin.rise_power[rel] = _table(t, templates)
            pins[name] = pin
        cells[str(c.args[0]).strip('"')] = pins
    return cells


# PC's 20-80 % transition of a trapezoidal ramp (the Liberty's index_1)
def pc_transition_ns(ramp: float) -> float:
    return 0.6 * ramp * 1e9


def _same(a: float, b: float) -> bool:
    """Equal as the Liberty prints them (5 significant digits)."""
    return float(f"{a:.5g}") == float(f"{b:.5g}")


def _interp(x: float, xs: list[float], ys: list[float], extrapolate: bool) -> float | None:
    """Linear interpolation on xs (ascending); beyond the ends only when
    extrapolate (a one-point axis is constant); None when not allowed."""
    for k, xk in enumerate(xs):
        if _same(x, xk):
            return ys[k]
    if len(xs) == 1:
        return ys[0] if extrapolate else None
    if x < xs[0] or x > xs[-1]:
        if not extrapolate:
            return None
        k = 0 if x < xs[0] else len(xs) - 2
    else:
        k = max(j for j in range(len(xs) - 1) if xs[j] <= x)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def lookup(table: Table, transition_ns: float, load_pf: float, max_cap_pf: float | None, what: str) -> float:
    """The table at (PC transition, load): linear in both; the transition
    must lie on the table's axis (a ramp cut from the table is missing, never
    extrapolated); the load may be extrapolated only up to max_capacitance."""
    tr_first = table.var_1 is None or "transition" in table.var_1
    i_tr, i_ld = (table.index_1, table.index_2) if tr_first else (table.index_2, table.index_1)
    vals = table.values if tr_first else [list(c) for c in zip(*table.values)]
    if i_tr is None or i_ld is None:
        raise LibertyLookupError(f"{what}: the table is not over PC transition x load")
    if max_cap_pf is not None and float(f"{load_pf:.5g}") > max_cap_pf:
        raise LibertyLookupError(f"{what}: load {load_pf * 1e3:.4g} fF beyond max_capacitance "
                                 f"{max_cap_pf * 1e3:.4g} fF")
    rows = [_interp(load_pf, i_ld, row, extrapolate=True) for row in vals]
    got = _interp(transition_ns, i_tr, rows, extrapolate=False)
    if got is None:
        raise LibertyLookupError(f"{what}: PC transition {transition_ns:.5g} ns (ramp "
                                 f"{transition_ns / 0.6:.4g} ns) not in the table's index "
                                 f"({', '.join(f'{x:g}' for x in i_tr)})")
    return got


def dissipation_fj(lib: dict, cell: str, ramp: float, pair_loads_pf: dict[str, float]) -> float:
    """The cell's dissipation per cycle (fJ) from the Liberty: one rail's
    rise_power related to PC per output pair (both rails' tables read at the
    pair's load and averaged: they are equal by the convention), summed over
    the pairs. pair_loads_pf: logical output -> load per rail (pF)."""
    top = full(cell)
    if top not in lib:
        raise LibertyLookupError(f"{top} not in the Liberty")
    pins = lib[top]
    tr = pc_transition_ns(ramp)
    e = 0.0
    for y, load in pair_loads_pf.items():
        vals = []
        for rail in (y, y + "_N"):
            p = pins.get(rail)
            what = f"{top} pin {rail} rise_power related to PC"
            if p is None or "PC" not in p.rise_power:
                raise LibertyLookupError(f"{what}: not in the Liberty (the PC pin's own energy is the "
                                         "old convention; the dissipation sits on the output pins)")
            vals.append(lookup(p.rise_power["PC"], tr, load, p.max_capacitance, what))
        e += sum(vals) / len(vals)
    return e * 1e3


def old_pc_energy_fj(lib: dict, cell: str, ramp: float) -> float:
    """The old convention: the PC pin's rise_power (own PC + VPWR energy at
    the load stage), over PC transition only (fJ)."""
    top = full(cell)
    p = lib.get(top, {}).get("PC")
    if p is None or not p.rise_power:
        raise LibertyLookupError(f"{top}: no rise_power on PC")
    t = next(iter(p.rise_power.values()))
    # one row in the text: the values along index_1
    got = _interp(pc_transition_ns(ramp), t.index_1, [x for row in t.values for x in row],
                  extrapolate=False)
    if got is None:
        raise LibertyLookupError(f"{top}: PC rise_power has no ramp {ramp * 1e9:.4g} ns")
    return got * 1e3


def pair_loads(lib: dict, block=BLOCK) -> dict[str, dict[str, float]]:
    """instance -> logical output -> load per rail (pF): the Liberty
    capacitances of the pins that read each rail, plus the terminal
    capacitor, averaged over the pair's two rails (the Liberty's load axis is
    the bench's load stage per rail, one buf input pair's mean)."""
    rd = readers(block)
    out = {}
    for i in block:
        out[i.name] = {}
        for y, s in i.outputs.items():
            per_rail = []
            for suffix in ("", "_N"):
                c = 0.0
                for j, x in rd.get(s, []):
                    p = lib[full(j.cell)].get(x + suffix)
                    if p is None or p.capacitance is None:
                        raise LibertyLookupError(f"{full(j.cell)} pin {x + suffix}: no capacitance")
                    c += p.capacitance
                if s not in rd:
                    c += TERMINAL_CAP_FF * 1e-3
                per_rail.append(c)
            out[i.name][y] = sum(per_rail) / 2
    return out


def liberty_sum_fj(lib: dict, ramp: float, block=BLOCK) -> dict[str, float]:
    """instance -> its Liberty dissipation per cycle (fJ) at its load, for
    the block's cells (not the harness)."""
    loads = pair_loads(lib, block)
    return {i.name: dissipation_fj(lib, i.cell, ramp, loads[i.name]) for i in block_cells(block)}


# ---------------------------------------------------------------- the figure

def _simulated(args) -> None:
    simulate(*args)


def block_figures(ramp: float, corner: str = "tt") -> dict:
    """The block measured whole at one ramp: {'block_fj', 'copies_fj',
    'function' (count of violations of the random-data check), 'first' (the
    first of them), 'cycles', 'seed', 'corner', 'cells_fj' (each block
    cell's measured dissipation), 'total_fj' (every source of the deck),
    'caps_fj', 'conservation' (|cells + capacitors - total| / total, every
    cell of the deck)} (what the characterisation record keeps;
    measure_block sets the Liberty beside it)."""
    plan, w = simulate(ramp, corner)
    e = energies(plan, w)
    bad = function_violations(plan, w)
    core = [i.name for i in block_cells(plan["block"])]
    return {"block_fj": e["block"], "copies_fj": e["copies"], "function": len(bad),
            "first": bad[0] if bad else None, "cycles": plan["cycles"], "seed": SEED,
            "corner": pvt(corner).tag, "cells_fj": {n: e["cells"][n] for n in core},
            "total_fj": e["total"], "caps_fj": e["caps"],
            "conservation": abs(sum(e["cells"].values()) + e["caps"] - e["total"]) / abs(e["total"])}


def measure_block(lib_path, figures: dict) -> dict:
    """The block's figures at each ramp (block_figures, as the record keeps
    them: {ramp ns: figures}) against the Liberty at lib_path: {ramp_ns:
    the figures and 'liberty_fj' (None when the Liberty lacks a figure),
    'missing' (why), 'deviation' (liberty / block - 1)}."""
    lib = read_liberty(lib_path)
    ramps = {f"{r * 1e9:.3g}": r for r in SPECIFIED_RAMPS}
    out = {}
    for rk, g in figures.items():
        row = dict(g) | {"liberty_fj": None, "missing": None, "deviation": None}
        try:
            pred = liberty_sum_fj(lib, ramps[rk])
        except LibertyLookupError as err:
            row["missing"] = str(err)
        else:
            row["liberty_fj"] = sum(pred.values())
            row["deviation"] = row["liberty_fj"] / g["block_fj"] - 1
        out[rk] = row
    return out
