"""Time drawing the whole layout library, one cell after another.

Each cell of busizer.layout.cells.LAYOUT_CELLS is placed, routed, drawn and
written alone to a GDS file (a fresh process: no cell is placed yet); prints the
seconds per cell as it goes, then a summary. The figure of merit is the
single-core total:

    PYTHONPATH=src taskset -c 0 python benchmarks/draw_library.py
"""
from __future__ import annotations

import sys
import tempfile
import time
from pathlib import Path

from busizer.layout import cells as lc
from busizer.layout.geom import new_library, write_library

SLOWEST = 3


def draw(cell: str, outdir: Path) -> float:
    """Seconds to place, route, draw and write one cell."""
    t0 = time.perf_counter()
    lib = new_library(lc.gds_name(cell))
    lib.add(lc.build_cell(cell))
    write_library(lib, outdir / f"{lc.gds_name(cell)}.gds")
    return time.perf_counter() - t0


def main() -> int:
    secs: dict[str, float] = {}
    with tempfile.TemporaryDirectory() as d:
        for cell in lc.LAYOUT_CELLS:
            secs[cell] = draw(cell, Path(d))
            print(f"{cell:16s} {secs[cell]:8.3f} s", flush=True)
    total = sum(secs.values())
    groups = {"static": lc.STATIC, "pfal": lc.PFAL, "extra": lc.EXTRA_CELLS}
    print()
    print(f"{'group':16s} {'cells':>5s} {'seconds':>9s}")
    for name, members in groups.items():
        print(f"{name:16s} {len(members):5d} {sum(secs[c] for c in members):9.3f}")
    print(f"{'total':16s} {len(secs):5d} {total:9.3f}")
    print()
    print("slowest: " + ", ".join(f"{c} {s:.3f} s" for c, s in sorted(secs.items(), key=lambda kv: -kv[1])[:SLOWEST]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
