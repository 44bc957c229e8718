"""What `busizer check` simulates of the characterisation on every landing,
against the committed record (charz.record), which it never re-runs:

* the function of every clocked cell against its Verilog model at
  FUNCTION_CORNERS, at the fastest specified ramp, with the load stage,
  over every ordered pair of input vectors in both contexts (the bench's
  sequence): the verdict must be the record's at that point, a pass where
  the record passes and a failure where the record fails (a row of
  reports/unmet.md, cut from the Liberty);
* one arc per cell, at the fixed point arc_point() names (tt, the first
  specified ramp the tt Liberty tables for the cell, the load stage): the
  first output's worst rise delay, within RESIM_TOL of the record's figure
  there (the figure the Liberty's cell_rise is rendered from); the static
  cells' rise delay at their tables' middle point likewise.

These runs use CHECK_ACCURACY (the record's is RECORD_ACCURACY): a verdict
or an arc that moves between the two is a difference to look at, and fails
the check.
"""
from __future__ import annotations

import time

from .charz.bench import Accuracy
from .charz.clock import SPECIFIED_RAMPS
from .views.consistency import RESIM_TOL, resim_agrees

# The check's runs: reltol 3e-4 and a largest step of the ramp / 40. Against
# the bench's FAST_ACCURACY (2e-4, the ramp / 100) on every clocked cell at
# tt and ss, 3.16 ns, the load stage (and pfal_fa_1 at tt, 10 ns), the same
# verdicts and the same violation counts everywhere, every arc within 1.8 %
# of the committed record's (pfal_maj3_2), in 59 % of the CPU time (758
# against 1279 CPU-s on six workers, README "Characterise once"). The
# ramp / 50 alone saved 9 %.
CHECK_ACCURACY = Accuracy(3e-4, 40)

FUNCTION_CORNERS = ("tt", "ss")
FUNCTION_RAMP = SPECIFIED_RAMPS[0]
ARC_CORNER = "tt"
TAG = "check"


def run_key(corner: str, ramp: float) -> str:
    """How the record `spotcheck` names a run: 'tt 3.16'."""
    return f"{corner} {ramp * 1e9:.3g}"


def runs_of(saved: dict) -> dict:
    """{(corner, ramp s): Result} of one cell's runs as the record
    `spotcheck` keeps them ({run_key: Result as a dict})."""
    from .charz.clock import RAMPS
    from .charz.core import Result
    ramps = {f"{r * 1e9:.3g}": r for r in RAMPS}
    out = {}
    for key, v in saved.items():
        corner, rk = key.split()
        out[(corner, ramps[rk])] = Result(**v)
    return out


def _near(a: float, b: float) -> bool:
    return abs(a - b) < 1e-6


def point(results, ramp: float, load: float = 0.0):
    """The record's (or a run's) result at ramp (s) and extra load (fF), or None."""
    return next((r for r in results if _near(r.ramp_ns, ramp * 1e9) and abs(r.extra_load_ff - load) < 1e-9),
                None)


def arc_point(tt_results) -> float | None:
    """The ramp (s) of a cell's arc point: the first specified ramp at which
    the record's tt run with the load stage alone works (the first point of
    its tt tables); None when there is none."""
    for r in SPECIFIED_RAMPS:
        x = point(tt_results, r)
        if x is not None and x.functional:
            return r
    return None


def arc_value(cell: str, result) -> tuple[str, float | None]:
    """(arc name, the first output's worst rise delay in ns) of a result."""
    from .charz.cellmodel import cell_model
    m = cell_model(cell)
    y = m.outputs[0]
    related = "A" if m.kind == "sense" else "PC"
    return f"{related}->{y} cell_rise", (result.arcs_ns.get(y) or {}).get("rise_delay")


def jobs_for(cell: str, tt_results) -> list[tuple[str, float]]:
    """(corner, ramp) runs of one clocked cell: the function at
    FUNCTION_CORNERS and FUNCTION_RAMP, and the arc point when it is another."""
    runs = [(k, FUNCTION_RAMP) for k in FUNCTION_CORNERS]
    ap = arc_point(tt_results)
    if ap is not None and (ARC_CORNER, ap) not in [(k, r) for k, r in runs]:
        runs.append((ARC_CORNER, ap))
    return runs


def run_clocked(cell: str, corner: str, ramp: float):
    """One check run: the extracted cell at one corner and ramp with the
    load stage alone, both contexts, every ordered pair (bench.sequence),
    CHECK_ACCURACY. Returns (cell, corner, ramp, Result, wall seconds)."""
    from .charz.core import characterise
    t0 = time.monotonic()
    res = characterise(cell, corner, (ramp,), loads=(0.0,), tag=TAG, log=None, leakage=False,
                       accuracy=CHECK_ACCURACY)
    return cell, corner, ramp, res[0], time.monotonic() - t0


def run_static(cell: str):
    """The static cell's table run at ARC_CORNER (tagged: not the library's)."""
    from .charz.static import characterise_static
    t0 = time.monotonic()
    return cell, characterise_static(cell, ARC_CORNER, tag=TAG), time.monotonic() - t0


def compare_clocked(cell: str, recorded: dict, runs: dict, corners=FUNCTION_CORNERS,
                    arc: bool = True) -> tuple[list[str], dict]:
    """recorded: {corner: [Result]} from the record; runs: {(corner, ramp):
    Result} of this check. (failures, summary): one line per disagreement
    of the function at `corners` and, with arc, of the arc."""
    bad = []
    summary = {"function": {}, "arc": None}
    for k in corners:
        got = runs.get((k, FUNCTION_RAMP))
        rec = point(recorded.get(k, []), FUNCTION_RAMP)
        where = f"{cell} {k} {FUNCTION_RAMP * 1e9:.3g} ns, load stage"
        if got is None or rec is None:
            bad.append(f"function {where}: {'no check run' if got is None else 'no record entry'}")
            continue
        summary["function"][k] = {"record": rec.functional, "check": got.functional,
                                  "violations": len(got.violations)}
        if got.functional != rec.functional:
            said = "passes" if rec.functional else f"fails ({len(rec.violations)} violation(s))"
            found = "passes" if got.functional else f"fails: {got.violations[0]}"
            bad.append(f"function {where}: the record {said}, the check {found}: run `make characterise`")
    if not arc:
        return bad, summary
    ap = arc_point(recorded.get(ARC_CORNER, []))
    if ap is None:
        bad.append(f"arc {cell}: the record's {ARC_CORNER} run works at no specified ramp")
        return bad, summary
    got = runs.get((ARC_CORNER, ap))
    rec = point(recorded[ARC_CORNER], ap)
    name, want = arc_value(cell, rec)
    _, fresh = arc_value(cell, got) if got is not None else (name, None)
    summary["arc"] = {"arc": name, "corner": ARC_CORNER, "ramp_ns": round(ap * 1e9, 4), "record_ns": want,
                      "check_ns": fresh}
    if want is None or fresh is None:
        bad.append(f"arc {cell} {name} at {ARC_CORNER} {ap * 1e9:.3g} ns: "
                   f"{'not in the record' if want is None else 'not measured by the check'}")
    elif not resim_agrees(want, fresh):
        bad.append(f"arc {cell} {name} at {ARC_CORNER} {ap * 1e9:.3g} ns: {fresh:.4g} ns re-simulated against "
                   f"{want:.4g} ns in the record, more than {RESIM_TOL:.0%} apart: run `make characterise`")
    return bad, summary


def compare_static(cell: str, recorded, got) -> tuple[list[str], dict]:
    """The static cell's rise delay at its tables' middle point against the record's."""
    i = j = 1
    want, fresh = recorded.cell_rise_ns[i][j], got.cell_rise_ns[i][j]
    summary = {"arc": {"arc": "A->Y cell_rise", "corner": ARC_CORNER, "slew_ns": recorded.slews_ns[i],
                       "load_ff": recorded.loads_ff[j], "record_ns": want, "check_ns": fresh},
               "function": {ARC_CORNER: {"record": recorded.functional, "check": got.functional}}}
    bad = []
    if got.functional != recorded.functional:
        bad.append(f"function {cell} {ARC_CORNER}: the record {'passes' if recorded.functional else 'fails'}, "
                   f"the check {'passes' if got.functional else 'fails'}: run `make characterise`")
    if want is None or fresh is None or not resim_agrees(want, fresh):
        bad.append(f"arc {cell} A->Y cell_rise at {ARC_CORNER}, slew {recorded.slews_ns[i]:g} ns, load "
                   f"{recorded.loads_ff[j]:g} fF: {fresh} ns re-simulated against {want} ns in the record, "
                   f"more than {RESIM_TOL:.0%} apart: run `make characterise`")
    return bad, summary
