"""characterise(cell, corner, ramps) -> list[Result]; run_all over cells x
corners, one process per (cell, corner); JSON under build/charz/."""
from __future__ import annotations

import json
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..signoff.common import run_key
from ..signoff.spice import corner_supply, ngspice_batch
from .bench import (BUF_CELL, BUF_TOP, FAST_ACCURACY, LOADS_FF, RECORD_ACCURACY, SENSE_LOAD_FF, Accuracy,
                    fanout, write_deck)
from .cellmodel import cell_model
from .clock import CORNERS, PHASES, RAMPS, SPECIFIED_RAMPS
from .measure import Wave, measure
from .netlists import available_cells, charz_dir, extracted_netlist
from .raw import read_raw

SCHEMA = 3


@dataclass
class Result:
    cell: str
    corner: str
    ramp_ns: float
    period_ns: float
    vdd: float
    temp_c: float
    energy_fj: float               # dissipation per cycle, mean over the sequence: own + in - out
    energy_pc_fj: float
    energy_vpwr_fj: float
    energy_drivers_fj: float       # all phase-1 driver bufs' PC, per cycle (context, not the cell's)
    energy_loads_fj: float         # all phase-3 load bufs' PC, per cycle (context, not the cell's)
    energy_fj_min: float
    energy_fj_max: float
    settle_ns_max: float | None    # start of evaluate -> 90 % of the hold swing
    settle_ns_mean: float | None
    swing_v_min: float | None      # worst swing over the second half of hold
    reset_hi_v_max: float | None   # residual on the rail that was 1, end of wait
    reset_lo_v_max: float | None   # residual on the rail that was 0, end of wait
    cin_ff: dict                   # per input rail: charge drawn while the driver evaluates / swing
    leakage_nw: float              # mean over vectors, latched hold state
    leakage_nw_per_vector: list
    functional: bool
    violations: list
    energy_per_vector: list
    n_vectors: int
    sim_seconds: float
    load: str
    netlist: str
    raw: str
    extra_load_ff: float = 0.0      # capacitance added on every output rail beside the load stage
    pc_cap_ff: float | None = None  # PC charge while it evaluates / VDD (mean over vectors)
    arcs_ns: dict = field(default_factory=dict)     # output -> worst rise/fall delay and transition
    margins_ns: dict = field(default_factory=dict)  # input -> setup/hold margins verified in the run
    extra: dict = field(default_factory=dict)
    # energy_fj's parts: own (PC + VPWR, drawn - returned: what the cell's
    # own supplies deliver; it includes charge that the neighbours' trees
    # exchange with the cell and is not a property of the cell), in through
    # the input pins, out through the output pins
    energy_own_fj: float | None = None
    energy_drawn_fj: float | None = None      # own supplies: delivered (>= 0) ...
    energy_returned_fj: float | None = None   # ... and taken back (>= 0); own = drawn - returned
    energy_in_fj: float | None = None
    energy_out_fj: float | None = None
    # a static output (sense): dissipation over the sequence per change of
    # Q, and the mean of the cycles in which Q keeps its value
    energy_toggle_fj: float | None = None
    energy_quiet_fj: float | None = None


def run_dir(top: str, corner: str, tag: str | None, key: str | None = None) -> Path:
    """build/charz/runs/<top>.<corner>: the library's run of one cell at one
    corner (one job of the pool). Any other run (a tag, a swap, another
    netlist or supply) adds the tag and a key of what it runs, so it never
    shares the library's folder or another such run's."""
    d = charz_dir() / "runs" / f"{top}.{corner}{'.' + tag if tag else ''}{'.' + key if key else ''}"
    d.mkdir(parents=True, exist_ok=True)
    return d


def characterise(cell: str, corner: str = "tt", ramps=RAMPS, swap=None, tag: str | None = None,
                 dut_netlist=None, vdd: float | None = None, temp: float | None = None, save: bool = True,
                 log=print, loads=(0.0,), leakage: bool = True, buf_netlist=None, seq=None,
                 accuracy: Accuracy = FAST_ACCURACY) -> list[Result]:
    """Simulate the extracted cell at one corner for every ramp and vector
    in one ngspice session per ramp and load point (extra output capacitance
    in fF, see bench.LOADS_FF); measure and check it. Writes
    build/charz/<cell>.<corner>.json unless swap/tag/dut_netlist make it a
    non-library run. leakage=False skips the leakage deck (leakage_nw is
    then None): the sizing loop's points need no leakage. buf_netlist: the
    driver and load stage's netlist (default: the library's pfal_buf_1).
    seq: the vectors in order (default: bench.sequence, every ordered pair
    once); any other makes it a non-library run. accuracy: ngspice's
    tolerance and largest step; the library run (the committed record's,
    `make characterise`) is the one at RECORD_ACCURACY with nothing else
    changed."""
    m = cell_model(cell)
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r}: choose one of {CORNERS}")
    library_run = not (swap or tag or dut_netlist or buf_netlist or seq) and vdd is None and temp is None \
        and accuracy == RECORD_ACCURACY
    vdd, temp = corner_supply(corner, vdd, temp)
    _say(log, f"{m.name} {corner}: extracted netlist")
    dut = Path(dut_netlist) if dut_netlist else extracted_netlist(m.name)
    buf = Path(buf_netlist) if buf_netlist else extracted_netlist(BUF_CELL)
    key = None if library_run else run_key(tuple(ramps), tuple(loads), swap, dut, buf, vdd, temp, leakage,
                                           [sorted(v.items()) for v in seq or ()], accuracy)
    wd = run_dir(m.top, corner, tag, key)
    results = []
    leak_wave = None
    for cx in loads:
        # the extra load is tabled only over the specified ramps, and only
        # where the load stage alone works: a ramp at which the cell fails
        # with the load stage leaves the Liberty whatever a heavier load does
        rr = [r for r in ramps if not cx or r >= SPECIFIED_RAMPS[0] * 0.999] or list(ramps)
        if cx:
            rr = [r for r in rr if not any(abs(x.ramp_ns - r * 1e9) < 1e-6 and not x.functional
                                           for x in results if not x.extra_load_ff)]
        # one deck per ramp: its largest step is that ramp's (bench.STEP_DIV),
        # so the slow blocks do not set the step of the fast ones
        for r in rr:
            stem = f"charz.r{r * 1e9:.3g}" + (f".c{cx:g}" if cx else "")
            deck, raw = wd / f"{stem}.spice", wd / f"{stem}.raw"
            plan = write_deck(m, dut, buf, corner, [r], deck, raw, vdd=vdd, temp=temp, swap=swap,
                              extra_load_ff=cx, seq=seq, accuracy=accuracy)
            leak_raw = Path(plan["leak_raw"])
            for f in (raw, leak_raw):
                if f.exists():
                    f.unlink()
            _say(log, f"{m.name} {corner}: ngspice, {plan['n_vectors']} vectors, ramp {r * 1e9:.3g} ns, "
                      f"+{cx:g} fF, {plan['tstop'] * 1e9:.0f} ns")
            run = ngspice_batch(["-r", raw.name, deck.name], wd, log=wd / f"{stem}.ngspice.log")
            if run.returncode == 0 and raw.exists() and leak_wave is None and leakage:
                # leakage does not depend on the load or the ramp: one run
                lrun = ngspice_batch(["-r", leak_raw.name, Path(plan["leak_deck"]).name], wd,
                                     log=wd / "charz.leak.ngspice.log")
                run.seconds += lrun.seconds
                run.returncode = lrun.returncode
                run.stdout += lrun.stdout
                run.stderr += lrun.stderr
                if run.returncode == 0 and leak_raw.exists():
                    leak_wave = Wave(read_raw(leak_raw))
            if run.returncode != 0 or not raw.exists() or (leakage and leak_wave is None):
                tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
                raise RuntimeError(f"ngspice failed on {deck} (rc={run.returncode}):\n{tail}")
            rows = measure(plan, m, Wave(read_raw(raw)), leak_wave)
            k = fanout(m.name)
            load = (f"{k if k > 1 else ''}{' ' if k > 1 else ''}PFAL buf{'s' if k > 1 else ''} ({BUF_TOP}, "
                    f"extracted) on the next phase per output pair"
                    if m.dual_rail_out else f"{SENSE_LOAD_FF} fF")
            if cx:
                load += f" + {cx:g} fF per rail"
            rs = [Result(cell=m.name, corner=corner, vdd=vdd, temp_c=temp, n_vectors=plan["n_vectors"],
                         sim_seconds=run.seconds, load=load, netlist=str(dut), raw=str(raw),
                         extra_load_ff=cx,
                         extra={"swap": plan["swap"], "window_ns": [blk["start"] * 1e9, blk["end"] * 1e9],
                                "stem": stem, "contexts": row.pop("contexts", None),
                                "sequence": [_vec(v) for v in plan["sequence"]]},
                         **row) for row, blk in zip(rows, plan["blocks"])]
            for x in rs:
                _say(log, f"{m.name} {corner} ramp {x.ramp_ns:.3g} ns +{cx:g} fF: E={x.energy_fj:.3f} fJ "
                          f"settle={_f(x.settle_ns_max)} ns swing={_f(x.swing_v_min)} V "
                          f"{'PASS' if x.functional else 'FAIL'}")
            results += rs
    if save and library_run:
        write_json(results, charz_dir() / f"{m.name}.{corner}.json")
    return results


def _vec(v: dict) -> str:
    return "".join(str(b) for b in v.values())


def _f(x, fmt=".3f"):
    return "-" if x is None else format(x, fmt)


def _say(log, msg):
    if log is print:
        print(f"[charz] {msg}", flush=True)
    elif log:
        log(msg)


def write_json(results: list[Result], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    from . import measure as ms
    doc = {"schema": SCHEMA,
           "clock": {"kind": "four-phase trapezoid", "phases": list(PHASES),
                     "period": "4 * ramp (evaluate = hold = recover = wait = ramp)",
                     "ramps_ns": [r * 1e9 for r in RAMPS]},
           "units": {"energy": "fJ per cycle", "time": "ns", "voltage": "V",
                     "capacitance": "fF", "leakage": "nW"},
           "limits": {"hold_hi_min_vdd": ms.HOLD_HI_MIN, "hold_lo_max_vdd": ms.HOLD_LO_MAX,
                      "swing_min_vdd": ms.SWING_MIN, "reset_max_vdd": ms.RESET_MAX,
                      "settle_fraction": ms.SETTLE_FRAC},
           "results": [asdict(r) for r in results]}
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(doc, indent=1))
    os.replace(tmp, path)
    return path


def load_results(path) -> list[Result]:
    doc = json.loads(Path(path).read_text())
    return [Result(**r) for r in doc["results"]]


def summary_table(results: list[Result]) -> str:
    hdr = (f"{'cell':<12} {'corner':<6} {'ramp ns':>7} {'E fJ/cyc':>9} {'settle ns':>9} "
           f"{'swing V':>7} {'reset hi/lo V':>13} {'Cin fF':>7} {'leak nW':>8}  func")
    lines = [hdr, "-" * len(hdr)]
    for r in results:
        cin = max(r.cin_ff.values()) if r.cin_ff else None
        lines.append(f"{r.cell:<12} {r.corner:<6} {r.ramp_ns:>7.3g} {r.energy_fj:>9.3f} "
                     f"{_f(r.settle_ns_max):>9} {_f(r.swing_v_min):>7} "
                     f"{_f(r.reset_hi_v_max, '.2f') + '/' + _f(r.reset_lo_v_max, '.2f'):>13} "
                     f"{_f(cin, '.2f'):>7} {r.leakage_nw:>8.3f}  {'PASS' if r.functional else 'FAIL'}")
    return "\n".join(lines)


def _pin_worker(cpus) -> None:
    """Pool initializer: pin this worker to one CPU of the allowed set.

    Measured here: two single-threaded ngspice processes sharing an affinity
    mask of two CPUs ran 30-40x slower than the same two pinned one per CPU."""
    try:
        cpu = cpus.get_nowait()
    except Exception:
        return
    os.sched_setaffinity(0, {cpu})


def _cpu_queue(mp, jobs):
    q = mp.Queue()
    allowed = sorted(os.sched_getaffinity(0))
    for i in range(jobs):
        q.put(allowed[i % len(allowed)])
    return q


def _job(cell, corner, ramps, loads):
    t0 = time.monotonic()
    if corner != "tt":
        # outside the specified range only tt is run: it shows the limitation
        ramps = [r for r in ramps if r >= SPECIFIED_RAMPS[0] * 0.999]
    res = characterise(cell, corner, ramps, loads=loads, log=None)
    return cell, corner, res, time.monotonic() - t0


def _static_job(cell, corner):
    from .static import characterise_static
    t0 = time.monotonic()
    res = characterise_static(cell, corner)
    return cell, corner, res, time.monotonic() - t0


def run_all(cells=None, corners=CORNERS, ramps=RAMPS, jobs: int | None = None,
            loads=LOADS_FF, static_cells=None) -> list[Result]:
    """One process per (cell, corner). Extraction first (one process per cell).
    static_cells (default: charz.static's) get their own small run per corner."""
    from .static import STATIC_CHARZ_CELLS
    cells = list(cells or available_cells())
    static_cells = list(STATIC_CHARZ_CELLS if static_cells is None else static_cells)
    jobs = jobs or len(os.sched_getaffinity(0))
    t0 = time.monotonic()
    names = sorted({cell_model(c).name for c in cells} | {BUF_CELL} | set(static_cells))
    from ..layout.cells import warm
    warm(names)
    mp = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        for p in ex.map(extracted_netlist, names):
            print(f"[charz] extracted {p.name}", flush=True)
    t_ext = time.monotonic() - t0
    out, walls = [], {}
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        # longest first: the full adder's runs should not start last
        futs = [ex.submit(_job, c, k, ramps, loads)
                for c in sorted(cells, key=lambda c: -len(cell_model(c).vectors())) for k in corners]
        futs += [ex.submit(_static_job, c, k) for c in static_cells for k in corners]
        n = len(futs)
        for i, f in enumerate(as_completed(futs), 1):
            cell, corner, res, dt = f.result()
            walls[(cell, corner)] = dt
            if isinstance(res, list):
                out += res
                ok = all(r.functional for r in res if r.ramp_ns * 1e-9 >= SPECIFIED_RAMPS[0] * 0.999)
            else:
                ok = res.functional
            print(f"[charz] {i}/{n} {cell} {corner} {'PASS' if ok else 'FAIL'} in {dt:.1f} s", flush=True)
    out = sort_results(out, [cell_model(c).name for c in cells])
    wall = time.monotonic() - t0
    write_json(out, charz_dir() / "charz.json")
    if set(cells) >= set(available_cells()) and set(corners) == set(CORNERS) and tuple(ramps) == RAMPS \
            and tuple(loads) == LOADS_FF and set(static_cells) >= set(STATIC_CHARZ_CELLS):
        from .. import records
        records.save("charz", {"cells": cells, "static": static_cells, "corners": list(corners)})
    print(summary_table(out))
    print(f"[charz] {len(cells)} cells x {len(corners)} corners on {jobs} worker(s): "
          f"extraction {t_ext:.1f} s, total wall {wall:.1f} s", flush=True)
    return out


def sort_results(results: list[Result], cells=None) -> list[Result]:
    """Library order (busizer.layout's), then corner, load and ramp."""
    order = {c: i for i, c in enumerate(cells or available_cells())}
    return sorted(results, key=lambda r: (order.get(r.cell, len(order)), CORNERS.index(r.corner),
                                          r.extra_load_ff, r.ramp_ns))


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m busizer.charz",
                                 description="characterise extracted cells under the four-phase clock")
    ap.add_argument("--cells", nargs="*", default=None, help="default: every drawn PFAL/interface cell")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    res = run_all(a.cells, a.corners, jobs=a.jobs)
    return 0 if all(r.functional for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
