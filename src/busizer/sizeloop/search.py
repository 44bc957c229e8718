"""The search: a coarse grid, then local refinement, on the constrained
objective.

Strategy (stated, deterministic):
0. The start: the drive's default sizing (sizing.DRIVES), never the record,
   so that a second run starts where the first did.
1. Coarse grid: every corner of the box tree x latch x load = {420, 840}^3
   ({840, 1680}^3 for an x2).
2. Local refinement: from the best point so far, the neighbours one rung
   up and down LADDER in each parameter; repeated while the best point
   changes, up to max_points evaluations per cell.
A point of steps 1 and 2 stops simulating (pruned) once it fails more
promised points than the best point had when it was submitted: it cannot
become the best.
Every point is simulated at every promised (corner, ramp, load) point
(point.FULL: tt at 1, 3.16 and 10 ns with the load stage and at 3.16 and
10 ns with the Liberty's second load point; ss and ff at 3.16 and 10 ns
with both), so the
order that picks the best is the objective itself: fewest failing promised
points, then the least energy per cycle at 3.16 ns (tt, load stage) of the
cell and its bench neighbours (point.Point.objective_fj), among points no
larger in area than the start. The start is always a candidate,
so the chosen point is never worse than it on that order.
With constraints=False (the CI's two-point run) only tt is simulated and
the order counts tt's failing points.
The Pareto set is over (energy at 3.16 ns, settling at 1 ns, area) among
the points with the fewest failing promised points.
"""
from __future__ import annotations

import multiprocessing
import os
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..sizing import DRIVES, Sizing
from .. import names
from .point import FULL, Point, evaluate

LADDER = (420, 480, 550, 640, 740, 840, 1050, 1260, 1680, 2100, 2520, 3360)
COARSE = (420, 840)             # x1; an x2 cell's grid is twice these
PARAMS = ("tree_w_nm", "latch_n_w_nm", "load_p_w_nm")


def rank(p: Point) -> tuple:
    """The objective's order: a point that could not be drawn or simulated
    last, then fewest failing promised points, then energy at 3.16 ns (the
    cell's and its bench neighbours')."""
    return (bool(p.error), p.n_fails, p.objective_fj)


def pareto(points: list[Point]) -> list[Point]:
    """Points not dominated in (energy at 3.16 ns, settling at 1 ns, area)
    among those with the fewest failing promised points."""
    ok = [p for p in points if not p.error and p.settle_fast_ns is not None
          and p.objective_fj < float("inf")]
    if not ok:
        return []
    least = min(p.n_fails for p in ok)
    ok = [p for p in ok if p.n_fails == least]

    def f(p):
        return (p.objective_fj, p.settle_fast_ns, p.area_um2)

    front = []
    for p in ok:
        dom = any(all(a <= b for a, b in zip(f(q), f(p))) and f(q) != f(p) for q in ok)
        if not dom:
            front.append(p)
    return sorted(front, key=f)


def _neighbours(s: Sizing) -> list[Sizing]:
    out = []
    for prm in PARAMS:
        v = getattr(s, prm)
        i = min(range(len(LADDER)), key=lambda k: abs(LADDER[k] - v))
        for j in (i - 1, i + 1):
            if 0 <= j < len(LADDER):
                d = {q: getattr(s, q) for q in PARAMS}
                d[prm] = LADDER[j]
                out.append(Sizing(**d))
    return out


def _eval_job(cell, sizing, workdir, checks, max_fails):
    return evaluate(cell, sizing, Path(workdir), checks, max_fails=max_fails)


class _Pool:
    """One process pool for every cell's points (each point one ngspice at a
    time), pinned one worker per CPU as the characterisation is."""

    def __init__(self, jobs: int):
        from ..charz.core import _cpu_queue, _pin_worker
        mp = multiprocessing.get_context("fork")
        self.ex = ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                                      initargs=(_cpu_queue(mp, jobs),))

    def map(self, fn, args):
        """Results as they finish (so progress shows point by point)."""
        from concurrent.futures import as_completed
        futs = [self.ex.submit(fn, *a) for a in args]
        for f in as_completed(futs):
            yield f.result()


def size_cell(cell: str, workdir: Path, pool, max_points: int = 24, constraints: bool = True,
              start: Sizing | None = None, log=print) -> dict:
    base, drive = names.pfal_base(cell)
    # the drive's default, never the record: a second run starts where the first did
    start = start or DRIVES[drive]
    checks = FULL if constraints else ("tt",)
    seen: dict[str, Point] = {}
    t0 = time.monotonic()

    def run(sizings, max_fails=None):
        todo = []
        for s in sizings:
            if s.key() in seen or len(seen) >= max_points:
                continue
            seen[s.key()] = None
            todo.append((cell, s, str(workdir), checks, max_fails))
        for p in pool.map(_eval_job, todo):
            seen[p.key] = p
            if log:
                log(f"[size] {cell} {p.key}: E(3.16 ns) {p.own_fj:.3f} fJ, objective {p.objective_fj:.3f} fJ, "
                    f"settle(1 ns) {p.settle_fast_ns if p.settle_fast_ns is None else round(p.settle_fast_ns, 3)} ns, "
                    f"{p.area_um2:.2f} um2, fails {'> ' if p.pruned else ''}{p.n_fails}"
                    f"{' ' + p.error if p.error else ''} "
                    f"({len(seen)}/{max_points} points, {time.monotonic() - t0:.0f} s)")

    # the start alone first: its failing points bound the rest (evaluate's max_fails)
    run([start])
    first = seen[start.key()]
    area_max = first.area_um2 + 1e-6

    def best():
        return min((p for p in seen.values() if p and p.area_um2 <= area_max), key=rank)

    g = [drive * w for w in COARSE]
    run([Sizing(t, n, pp) for t in g for n in g for pp in g], best().n_fails)
    while len(seen) < max_points:
        b = best()
        new = [s for s in _neighbours(b.sizing) if s.key() not in seen]
        if not new:
            break
        run(new, b.n_fails)
        if best() is b:
            break
    pts = [p for p in seen.values() if p]
    return {"cell": cell, "start": first, "chosen": best(), "points": pts,
            "pareto": pareto(pts), "constraints": constraints, "seconds": time.monotonic() - t0}


def size_cells(cells: list[str], workdir: Path, jobs: int | None = None, max_points: int = 24,
               constraints: bool = True, log=print) -> list[dict]:
    """Size every cell, cells in parallel threads over one process pool."""
    jobs = jobs or len(os.sched_getaffinity(0))
    from ..charz.bench import BUF_CELL
    from ..charz.netlists import extracted_netlist
    extracted_netlist(BUF_CELL)      # the bench's driver and load stage, once
    from .point import _bench_netlist
    for c in cells:
        _bench_netlist(c, Path(workdir))
    pool = _Pool(jobs)
    out: dict[str, dict] = {}
    errs = []

    def one(c):
        try:
            out[c] = size_cell(c, workdir, pool, max_points, constraints, log=log)
        except Exception as e:
            errs.append(f"{c}: {e}")

    try:
        threads = [threading.Thread(target=one, args=(c,)) for c in cells]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    finally:
        pool.ex.shutdown()
    if errs:
        raise RuntimeError("; ".join(errs))
    return [out[c] for c in cells]
