"""The bench's ngspice tolerance (charz.bench.RELTOL) against the slow way
(reltol 1e-4): five cells at tt over the specified ramps, every ordered pair
of vectors in both contexts, each deck run twice on one core. Prints time
points, seconds, the largest change of any delay or transition, of the
dissipation, and the violation counts. A benchmark that prints its numbers,
not a test (the 1 % limit of issue 18 is read off the table).

    taskset -c 0 python benchmarks/charz_options.py [--cells pfal_fa_1 ...]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from busizer.charz.bench import BUF_CELL, RELTOL, write_deck
from busizer.charz.cellmodel import cell_model
from busizer.charz.clock import SPECIFIED_RAMPS
from busizer.charz.measure import Wave, measure
from busizer.charz.netlists import extracted_netlist
from busizer.charz.raw import read_raw
from busizer.signoff.common import build_dir
from busizer.signoff.spice import ngspice_batch

CELLS = ("pfal_fa_1", "pfal_xor2_1", "pfal_buf_1", "pfal_and2_2", "pfal_maj3_1")
SLOW = 1e-4


def run(cell: str, reltol: float, wd: Path):
    m = cell_model(cell)
    wd.mkdir(parents=True, exist_ok=True)
    plan = write_deck(m, extracted_netlist(cell), extracted_netlist(BUF_CELL), "tt", SPECIFIED_RAMPS,
                      wd / "d.spice", wd / "d.raw")
    deck = (wd / "d.spice").read_text().replace(f"reltol={RELTOL:g} ", f"reltol={reltol:g} ")
    (wd / "d.spice").write_text(deck)
    t0 = time.monotonic()
    r = ngspice_batch(["-r", "d.raw", "d.spice"], wd, log=wd / "ngspice.log")
    dt = time.monotonic() - t0
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {wd}")
    w = Wave(read_raw(wd / "d.raw"))
    return len(w.t), dt, measure(plan, m, w, None)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    a = ap.parse_args(argv)
    root = build_dir() / "bench" / "charz_options"
    print(f"| cell | points {SLOW:g} / {RELTOL:g} | seconds | worst delay or transition change | "
          "worst dissipation change | violations |")
    print("|---|---|---|---|---|---|")
    for cell in a.cells:
        n0, t0, slow = run(cell, SLOW, root / cell / "slow")
        n1, t1, fast = run(cell, RELTOL, root / cell / "fast")
        arc = max((abs(f["arcs_ns"][y][k] - s["arcs_ns"][y][k]) / abs(s["arcs_ns"][y][k]), y, k,
                   s["ramp_ns"]) for s, f in zip(slow, fast) for y in s["arcs_ns"] for k in s["arcs_ns"][y])
        de = max(abs(f["energy_fj"] - s["energy_fj"]) / abs(s["energy_fj"]) for s, f in zip(slow, fast))
        v = " / ".join(f"{len(s['violations'])}, {len(f['violations'])}" for s, f in zip(slow, fast))
        print(f"| {cell} | {n0} / {n1} ({n1 / n0 - 1:+.0%}) | {t0:.1f} / {t1:.1f} | {arc[0]:.2%} "
              f"({arc[1]} {arc[2]}, {arc[3]:.3g} ns) | {de:.2%} | {v} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
