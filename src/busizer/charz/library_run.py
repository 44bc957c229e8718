"""`busizer characterise` (`make characterise`): the library's whole
characterisation, a release step, written into the committed record
(charz.record).

Every clocked cell (PFAL, conv, sense) at every corner: every ramp at tt,
the specified ones elsewhere, the load stage alone and with LOADS_FF[1]
more per rail where the load stage works, both contexts, every ordered pair
of input vectors (core.characterise at RECORD_ACCURACY); the static cells'
tables at every corner (charz.static); the mixed additivity block at tt at
every specified ramp (charz.additivity). One job per cell and corner (per
ramp for the block), one worker pinned per CPU, the longest first; a line
per finished job and a summary table at the end.

What made each entry (record.made_with) is taken before the jobs start and
again after they end: a source, tool or drawing that changed in between
writes nothing.
"""
from __future__ import annotations

import multiprocessing
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from ..errors import BusizerError
from . import record
from .bench import BUF_CELL, LOADS_FF, RECORD_ACCURACY
from .cellmodel import cell_model
from .clock import CORNERS, RAMPS, SPECIFIED_RAMPS
from .core import _cpu_queue, _pin_worker, characterise, summary_table


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime


def ramps_at(corner: str) -> tuple:
    """Every ramp at tt (the 1 ns column shows the limitation); the specified ones elsewhere."""
    return RAMPS if corner == "tt" else tuple(r for r in RAMPS if r >= SPECIFIED_RAMPS[0] * 0.999)


def _extract(cell: str) -> str:
    from .netlists import extracted_netlist
    extracted_netlist(cell)
    return cell


def _clocked_job(cell: str, corner: str):
    t0, c0 = time.monotonic(), _cpu()
    res = characterise(cell, corner, ramps_at(corner), loads=LOADS_FF, log=None, accuracy=RECORD_ACCURACY)
    return "clocked", cell, corner, res, time.monotonic() - t0, _cpu() - c0


def _static_job(cell: str, corner: str):
    from .static import characterise_static
    t0, c0 = time.monotonic(), _cpu()
    res = characterise_static(cell, corner)
    return "static", cell, corner, [res], time.monotonic() - t0, _cpu() - c0


def _block_job(ramp: float):
    from .additivity import block_figures
    t0, c0 = time.monotonic(), _cpu()
    return "block", record.ADDITIVITY, f"{ramp * 1e9:.3g}", block_figures(ramp), \
        time.monotonic() - t0, _cpu() - c0


def run(cells=None, jobs: int | None = None, additivity: bool = True) -> int:
    """Characterise `cells` (default: every cell the record holds) and write
    their files of the record; 0 when every file was written."""
    from .static import STATIC_CHARZ_CELLS
    from ..layout.cells import warm
    everything = record.library_cells()
    cells = list(cells or everything)
    unknown = [c for c in cells if c not in everything]
    if unknown:
        raise BusizerError(f"cannot characterise {', '.join(unknown)}: choose from {', '.join(everything)}")
    clocked = sorted((c for c in cells if c in record.clocked_cells()),
                     key=lambda c: -len(cell_model(c).vectors()))
    statics = [c for c in cells if c in STATIC_CHARZ_CELLS]
    block = additivity and record.ADDITIVITY in cells
    jobs = jobs or len(os.sched_getaffinity(0))
    t0 = time.monotonic()
    from .additivity import block_cells
    drawn = sorted(set(clocked) | set(statics) | {BUF_CELL} | ({i.cell for i in block_cells()} if block else set()))
    warm(drawn)
    mp = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        for c in ex.map(_extract, drawn):
            print(f"[characterise] extracted {c}", flush=True)
    before = {c: record.made_with(c, "clocked") for c in clocked}
    before |= {c: record.made_with(c, "static") for c in statics}
    if block:
        before[record.ADDITIVITY] = record.made_with(record.ADDITIVITY, "additivity")
    print(f"[characterise] {len(clocked)} clocked cells x {len(CORNERS)} corners, {len(statics)} static cells, "
          f"{'the additivity block, ' if block else ''}{jobs} worker(s); ngspice at reltol "
          f"{RECORD_ACCURACY.reltol:g}, largest step the ramp / {RECORD_ACCURACY.step_div}", flush=True)
    got: dict[str, dict] = {}
    cpu: dict[tuple, float] = {}
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        futs = [ex.submit(_clocked_job, c, k) for c in clocked for k in CORNERS]
        if block:
            futs += [ex.submit(_block_job, r) for r in SPECIFIED_RAMPS]
        futs += [ex.submit(_static_job, c, k) for c in statics for k in CORNERS]
        for i, f in enumerate(as_completed(futs), 1):
            kind, cell, corner, res, wall, c = f.result()
            got.setdefault(cell, {})[corner] = res
            cpu[(cell, corner)] = c
            if kind == "block":
                verdict = "pass" if not res["function"] else f"{res['function']} violation(s)"
            else:
                bad = sum(not r.functional for r in res)
                verdict = "pass" if not bad else f"{bad} point(s) fail"
            print(f"[characterise] {i}/{len(futs)} {cell:<14} {corner:<4} {verdict} "
                  f"({wall:.0f} s wall, {c:.0f} CPU-s)", flush=True)
    record._drawing.cache_clear()
    record._models.cache_clear()
    after = {c: record.made_with(c, "clocked") for c in clocked}
    after |= {c: record.made_with(c, "static") for c in statics}
    if block:
        after[record.ADDITIVITY] = record.made_with(record.ADDITIVITY, "additivity")
    changed = [c for c in before if before[c] != after[c]]
    if changed:
        why = record.stale(before[changed[0]], after[changed[0]])
        raise BusizerError(f"{changed[0]}: {why} while it was characterised: nothing written; "
                           "run `make characterise` again on a tree that does not change")
    written = []
    for c in clocked:
        written.append(record.write_cell(c, "clocked", {
            k: {"made_with": before[c], "cpu_s": cpu[(c, k)], "results": got[c][k]} for k in CORNERS}))
    for c in statics:
        written.append(record.write_cell(c, "static", {
            k: {"made_with": before[c], "cpu_s": cpu[(c, k)], "results": got[c][k]} for k in CORNERS}))
    if block:
        figs = {k: v for k, v in sorted(got[record.ADDITIVITY].items(), key=lambda kv: float(kv[0]))}
        written.append(record.write_cell(record.ADDITIVITY, record.ADDITIVITY, {
            "tt": {"made_with": before[record.ADDITIVITY],
                   "cpu_s": sum(v for (c, _), v in cpu.items() if c == record.ADDITIVITY),
                   "results": [figs]}}))
    problems = [p for c in cells for p in record.stale_entries([c])]
    flat = [r for c in clocked for k in CORNERS for r in got[c][k]]
    print(summary_table(flat))
    if statics:
        print(f"{'static cell':<12} {'corner':<6} {'rise ns':>8} {'fall ns':>8} {'Cin fF':>7}  func")
        for c in statics:
            for k in CORNERS:
                s = got[c][k][0]
                print(f"{c:<12} {k:<6} {s.cell_rise_ns[1][1]:>8.3f} {s.cell_fall_ns[1][1]:>8.3f} "
                      f"{s.cin_ff:>7.2f}  {'PASS' if s.functional else 'FAIL'}")
    if block:
        for rk, g in got[record.ADDITIVITY].items():
            print(f"additivity block {rk} ns: {g['block_fj']:.2f} fJ per cycle, "
                  f"{g['function']} function violation(s)")
    print(f"[characterise] wrote {len(written)} file(s) of {record.RECORD_DIR.name}/ in "
          f"{time.monotonic() - t0:.0f} s on {jobs} worker(s), {sum(cpu.values()):.0f} CPU-s", flush=True)
    for p in problems:
        print("  " + p)
    return 0 if not problems else 1
