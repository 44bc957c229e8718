"""Seconds per evaluated post-layout sizing point (the sizing issue's
benchmark): pfal_xor2_1 drawn by the generator, extracted by Magic with the
library's flow, simulated at tt over every input vector of the bench
sequence at the three ramps in one ngspice session (both bench contexts).
A benchmark that prints its numbers, not a test.

    taskset -c 0 python benchmarks/size_point.py [--cell pfal_xor2_1] [--write]

--write puts the figure into reports/sizing/benchmark.csv, which the unmet
list reads (target: 10 s per point).
"""
from __future__ import annotations

import argparse
import csv
import os
import sys
import tempfile
import time
from pathlib import Path

from busizer import names
from busizer.charz.bench import BUF_CELL
from busizer.charz.netlists import extracted_netlist
from busizer.sizeloop.point import evaluate
from busizer.sizing import for_cell

OUT = Path(__file__).resolve().parents[1] / "reports" / "sizing" / "benchmark.csv"
TARGET_S = 10.0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="pfal_xor2_1")
    ap.add_argument("--write", action="store_true")
    a = ap.parse_args(argv)
    extracted_netlist(BUF_CELL)                      # the bench's stage, not part of a point
    base, drive = names.pfal_base(a.cell)
    cpus = len(os.sched_getaffinity(0))
    with tempfile.TemporaryDirectory() as d:
        t0 = time.monotonic()
        p = evaluate(a.cell, for_cell(base, drive), Path(d))
        total = time.monotonic() - t0
    if p.error:
        print(f"[bench] {a.cell}: {p.error}", file=sys.stderr)
        return 1
    print(f"[bench] {a.cell} {p.key} on {cpus} CPU(s): " +
          ", ".join(f"{k} {v:.1f} s" for k, v in p.seconds.items()) + f"; total {total:.1f} s")
    print()
    print("| what | seconds |")
    print("|---|---|")
    for k, v in p.seconds.items():
        print(f"| {k} | {v:.1f} |")
    print(f"| one point, total | {total:.1f} |")
    if a.write:
        OUT.parent.mkdir(parents=True, exist_ok=True)
        with open(OUT, "w", newline="") as fh:
            w = csv.writer(fh, lineterminator="\n")
            w.writerow(["what", "cell", "measured_s", "target_s", "cpus"])
            w.writerow(["seconds per evaluated post-layout point (draw, extract, tt x 3 ramps)",
                        a.cell, f"{total:.1f}", f"{TARGET_S:g}", cpus])
        print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
