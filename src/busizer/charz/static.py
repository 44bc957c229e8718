"""Static cells with one input and one output (inv_1, buf_1, buf_4): delay
and transition tables over input slew x load, input capacitance and
leakage, from the extracted (R+C) cell in one ngspice run per corner.

One copy of the cell per (slew, load) point, each driven by its own ideal
ramp source: the input rises at T_RISE and falls at T_FALL. Delays are
50 % to 50 %, transitions 20 % to 80 % (bench.measure's thresholds), slews
given as 20-80 % transitions (a full linear ramp of slew / 0.6).
"""
from __future__ import annotations

import json
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..errors import BusizerError
from ..signoff.common import run_key
from ..signoff.spice import corner_supply, lib_line, ngspice_batch, subckt_ports
from .measure import DELAY_FRAC, SLEW_HI, SLEW_LO, Wave
from .netlists import charz_dir, extracted_netlist
from .raw import read_raw

STATIC_CHARZ_CELLS = ("inv_1", "buf_1", "buf_4")
SLEWS_NS = (0.05, 0.2, 1.0)          # input 20-80 % transition
LOADS_FF = (2.0, 10.0, 50.0)
T_RISE, T_FALL, T_STOP = 1e-9, 6e-9, 11e-9
SLEW_SPAN = SLEW_HI - SLEW_LO
# Switching test: after each input edge the output must cross 20/50/80 % VDD
# and end, SWITCH_WINDOW later, within SWITCH_TOL x VDD of its new rail; with
# the input high, an inverting cell's output is below POLARITY_FRAC x VDD.
SWITCH_WINDOW = 4.5e-9
SWITCH_TOL = 0.1
POLARITY_FRAC = 0.5
INVERTING_CELLS = ("inv_1",)


@dataclass
class StaticResult:
    cell: str
    corner: str
    vdd: float
    temp_c: float
    slews_ns: list
    loads_ff: list
    inverting: bool
    cell_rise_ns: list        # [slew][load]: output rising
    cell_fall_ns: list
    rise_tran_ns: list
    fall_tran_ns: list
    cin_ff: float
    leakage_nw: float
    functional: bool
    violations: list
    sim_seconds: float


def _cross(t, y, t0, t1, level, rising):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], (y[m] if rising else -y[m])
    lv = level if rising else -level
    idx = np.nonzero(yy >= lv)[0]
    if not len(idx) or idx[0] == 0:
        return None
    i = idx[0]
    return float(tt[i - 1] + (lv - yy[i - 1]) * (tt[i] - tt[i - 1]) / (yy[i] - yy[i - 1]))


def switch_edges(t, y, t_in: float, vdd: float, out_rising: bool):
    """(t50, t_first, t_second) of an output that switched after the input
    edge at t_in (its 50 % crossing and its 20/80 % crossings in time order),
    or None when it did not reach its new rail."""
    t_end = t_in + SWITCH_WINDOW
    t50 = _cross(t, y, t_in, t_end, DELAY_FRAC * vdd, out_rising)
    lo = _cross(t, y, t_in, t_end, (SLEW_LO if out_rising else SLEW_HI) * vdd, out_rising)
    hi = _cross(t, y, t_in, t_end, (SLEW_HI if out_rising else SLEW_LO) * vdd, out_rising)
    settled = float(np.interp(t_end, t, y))
    want = vdd if out_rising else 0.0
    if t50 is None or lo is None or hi is None or abs(settled - want) > SWITCH_TOL * vdd:
        return None
    return t50, lo, hi


def polarity_violation(cell: str, y_input_high: float, vdd: float) -> tuple[bool, list[str]]:
    """(inverting, violations) from the output level with the input high:
    a buffer that inverts, or an inverter that does not, is the wrong logic."""
    inverting = y_input_high < POLARITY_FRAC * vdd
    if inverting != (cell in INVERTING_CELLS):
        return inverting, [f"{cell}: output {y_input_high:.3f} V with the input high: "
                           f"{'inverts' if inverting else 'does not invert'}"]
    return inverting, []


def characterise_static(cell: str, corner: str = "tt", vdd: float | None = None, temp: float | None = None,
                        save: bool = True, slews=SLEWS_NS, loads=LOADS_FF,
                        tag: str | None = None) -> StaticResult:
    """slews / loads / tag: a smaller grid in its own run directory (the
    re-simulation check); such runs are not saved as library data."""
    if cell not in STATIC_CHARZ_CELLS:
        raise BusizerError(f"no static characterisation for {cell!r}: choose one of {STATIC_CHARZ_CELLS}")
    from ..layout.cells import gds_name
    library_run = (not tag and vdd is None and temp is None and tuple(slews) == SLEWS_NS
                   and tuple(loads) == LOADS_FF)
    vdd, temp = corner_supply(corner, vdd, temp)
    top = gds_name(cell)
    net = extracted_netlist(cell)
    ports = subckt_ports(net, top)
    SLEWS, LOADS = tuple(slews), tuple(loads)
    # the library's run, or a folder keyed by what this one runs
    key = None if library_run else run_key(SLEWS, LOADS, net, vdd, temp)
    wd = charz_dir() / "runs" / f"{top}.{corner}{'.' + tag if tag else ''}{'.' + key if key else ''}"
    wd.mkdir(parents=True, exist_ok=True)
    L = [f"* busizer static charz: {top} corner={corner}", lib_line(corner), f'.include "{net.resolve()}"',
         f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    saves = ["i(vdd)"]
    for i, s in enumerate(SLEWS):
        full = s * 1e-9 / SLEW_SPAN
        for j, c in enumerate(LOADS):
            k = f"{i}_{j}"
            pwl = (f"PWL(0 0 {T_RISE:g} 0 {T_RISE + full:g} {vdd} {T_FALL:g} {vdd} "
                   f"{T_FALL + full:g} 0)")
            L.append(f"Va{k} a{k} 0 {pwl}")
            nodes = {"A": f"a{k}", "Y": f"y{k}", "X": f"y{k}", "VPWR": "vdd", "VPB": "vdd",
                     "VGND": "0", "VNB": "0"}
            miss = [p for p in ports if p not in nodes]
            if miss:
                raise BusizerError(f"{top}: unexpected port(s) {miss}")
            L.append(f"X{k} {' '.join(nodes[p] for p in ports)} {top}")
            L.append(f"Cl{k} y{k} 0 {c}f")
            saves += [f"v(a{k})", f"v(y{k})", f"i(va{k})"]
    L += [".options reltol=1e-4 abstol=1e-15 chgtol=1e-17", ".save " + " ".join(saves),
          f".tran 1p {T_STOP:g} 0 5p", ".end"]
    deck, raw = wd / "static.spice", wd / "static.raw"
    deck.write_text("\n".join(L) + "\n")
    if raw.exists():
        raw.unlink()
    run = ngspice_batch(["-r", raw.name, deck.name], wd, log=wd / "static.ngspice.log")
    if run.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed on {deck} (rc={run.returncode}); see {wd}/static.ngspice.log")
    w = Wave(read_raw(raw))
    t = w.t
    inverting, viol = polarity_violation(cell, w.at("v(y0_0)", T_FALL - 0.5e-9), vdd)
    tabs = {k: [[None] * len(LOADS) for _ in SLEWS] for k in ("cr", "cf", "tr", "tf")}
    cin = []
    for i, s in enumerate(SLEWS):
        full = s * 1e-9 / SLEW_SPAN
        for j, _ in enumerate(LOADS):
            k = f"{i}_{j}"
            y = w(f"v(y{k})")
            for t_in, in_rising in ((T_RISE, True), (T_FALL, False)):
                tin50 = t_in + DELAY_FRAC * full
                out_rising = in_rising != inverting
                edges = switch_edges(t, y, t_in, vdd, out_rising)
                if edges is None:
                    want = vdd if out_rising else 0.0
                    viol.append(f"slew {s} ns load {LOADS[j]} fF: output did not switch to {want} V")
                    continue
                t50, lo, hi = edges
                key = ("cr", "tr") if out_rising else ("cf", "tf")
                tabs[key[0]][i][j] = (t50 - tin50) * 1e9
                tabs[key[1]][i][j] = (hi - lo) * 1e9
                if in_rising:
                    cin.append(-w.integral(w(f"i(va{k})"), t_in, t_in + full) / vdd)
    n = len(SLEWS) * len(LOADS)
    leak = []
    for t0 in (T_FALL - 0.3e-9, T_STOP - 0.3e-9):     # input high, then input low: static states
        leak.append(-vdd * w.integral(w("i(vdd)"), t0, t0 + 0.2e-9) / 0.2e-9 / n)
    res = StaticResult(cell, corner, vdd, temp, list(SLEWS), list(LOADS), bool(inverting),
                       tabs["cr"], tabs["cf"], tabs["tr"], tabs["tf"],
                       float(np.mean(cin)) * 1e15 if cin else 0.0,
                       float(np.mean(leak)) * 1e9, not viol, viol, run.seconds)
    if save and not tag and (SLEWS, LOADS) == (SLEWS_NS, LOADS_FF):
        out = charz_dir() / f"{cell}.{corner}.static.json"
        tmp = out.with_suffix(".tmp")
        tmp.write_text(json.dumps(asdict(res), indent=1))
        os.replace(tmp, out)
    return res


def load_static(path) -> StaticResult:
    return StaticResult(**json.loads(Path(path).read_text()))
