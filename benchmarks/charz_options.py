"""The bench's three savings against the slow way: ngspice's relative
tolerance (charz.bench.RELTOL against 1e-4), the extracted netlist with
its resistors under signoff.pex.R_SHORT_OHM shorted (against extresist's
whole network) and the largest time step (the ramp / charz.bench.STEP_DIV
against the ramp / SLOW_STEP_DIV, where the delays have converged). Five
cells at tt over the specified ramps, one deck per ramp as the library runs
them, every ordered pair of vectors in both contexts, each deck on one core:
the slow way, each change alone, and all three (what the library runs).
Prints time points, ngspice seconds, the largest change of any delay or
transition, of the dissipation, and the violation counts. A benchmark that
prints its numbers, not a test (the 1 % limit of issue 18 is read off the
table).

    taskset -c 0 python benchmarks/charz_options.py [--cells pfal_fa_1 ...]
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
from pathlib import Path

from busizer.charz.bench import BUF_CELL, RELTOL, STEP_DIV, write_deck
from busizer.charz.cellmodel import cell_model
from busizer.charz.clock import SPECIFIED_RAMPS
from busizer.charz.measure import Wave, measure
from busizer.charz.netlists import extraction
from busizer.charz.raw import read_raw
from busizer.signoff.common import build_dir
from busizer.signoff.pex import R_SHORT_OHM, count_once
from busizer.signoff.spice import ngspice_batch

CELLS = ("pfal_fa_1", "pfal_xor2_1", "pfal_buf_1", "pfal_and2_2", "pfal_maj3_1")
SLOW = 1e-4
SLOW_STEP_DIV = 400     # the slow way's largest step: the ramp / this


def netlist(cell: str, whole: bool, wd: Path) -> Path:
    """The library's netlist, or the same extraction with extresist's whole
    network (count_once alone, no resistor shorted)."""
    e = extraction(cell)
    if not whole:
        return e["pex"]
    p = wd / f"{cell}.whole.pex.spice"
    p.write_text(count_once(e["pex_raw"].read_text(), e["conly"].read_text()))
    return p


def run(cell: str, reltol: float, whole: bool, wd: Path, slow_step: bool = False):
    """(time points, ngspice CPU s, measure rows) over one deck per specified ramp."""
    m = cell_model(cell)
    wd.mkdir(parents=True, exist_ok=True)
    n, dt, rows = 0, 0.0, []
    for k, ramp in enumerate(SPECIFIED_RAMPS):
        deck, raw = wd / f"d{k}.spice", wd / f"d{k}.raw"
        plan = write_deck(m, netlist(cell, whole, wd), netlist(BUF_CELL, whole, wd), "tt", [ramp], deck, raw)
        text = deck.read_text().replace(f"reltol={RELTOL:g} ", f"reltol={reltol:g} ")
        if slow_step:
            text = re.sub(r"^(\.tran \S+ \S+ 0) \S+$", lambda g: f"{g.group(1)} {ramp / SLOW_STEP_DIV:.4g}",
                          text, flags=re.M)
        deck.write_text(text)
        u0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        r = ngspice_batch(["-r", raw.name, deck.name], wd, log=wd / f"d{k}.ngspice.log")
        u1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        dt += u1.ru_utime + u1.ru_stime - u0.ru_utime - u0.ru_stime       # ngspice's CPU seconds
        if r.returncode != 0:
            raise RuntimeError(f"ngspice failed in {wd}")
        w = Wave(read_raw(raw))
        n += len(w.t)
        rows += measure(plan, m, w, None)
    return n, dt, rows


def compare(slow, fast) -> tuple:
    arc = max((abs(f["arcs_ns"][y][k] - s["arcs_ns"][y][k]) / abs(s["arcs_ns"][y][k]), y, k, s["ramp_ns"])
              for s, f in zip(slow, fast) for y in s["arcs_ns"] for k in s["arcs_ns"][y])
    de = max(abs(f["energy_fj"] - s["energy_fj"]) / abs(s["energy_fj"]) for s, f in zip(slow, fast))
    v = " / ".join(f"{len(s['violations'])}, {len(f['violations'])}" for s, f in zip(slow, fast))
    return arc, de, v


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    a = ap.parse_args(argv)
    root = build_dir() / "bench" / "charz_options"
    ways = {"reltol": (RELTOL, True, True), f"R < {R_SHORT_OHM:g} ohm shorted": (SLOW, False, True),
            "largest step": (SLOW, True, False), "all three (the library)": (RELTOL, False, False)}
    print(f"slow way: reltol {SLOW:g}, extresist's whole network, largest step the ramp / "
          f"{SLOW_STEP_DIV}; the library: reltol {RELTOL:g}, resistors under {R_SHORT_OHM:g} ohm shorted, "
          f"the ramp / {STEP_DIV}; each way against the slow way")
    print("| cell | way | points | ngspice CPU s | worst delay or transition change | "
          "worst dissipation change | violations (3.16 / 10 ns, slow, way) |")
    print("|---|---|---|---|---|---|---|")
    for cell in a.cells:
        n0, t0, slow = run(cell, SLOW, True, root / cell / "slow", slow_step=True)
        print(f"| {cell} | slow | {n0} | {t0:.1f} | - | - | - |", flush=True)
        for i, (name, (rt, whole, slow_step)) in enumerate(ways.items()):
            n1, t1, fast = run(cell, rt, whole, root / cell / f"way{i}", slow_step)
            arc, de, v = compare(slow, fast)
            print(f"| {cell} | {name} | {n1} ({n1 / n0 - 1:+.0%}) | {t1:.1f} ({t1 / t0 - 1:+.0%}) | "
                  f"{arc[0]:.2%} ({arc[1]} {arc[2]}, {arc[3]:.3g} ns) | {de:.2%} | {v} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
