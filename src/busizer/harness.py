"""`busizer check`: every sign-off check on every cell, in parallel, one table.

Per cell (one worker process each):
  * Magic DRC (full style) and the kit's KLayout deck + pin-label deck on the
    cell between taps in a two-row R0 + MX arrangement (a lone cell shows
    latch-up errors until it sits between taps);
  * Magic extraction with parasitics of the lone cell; netgen LVS of it
    against the CDL written from the algebra / the static netlist;
  * the extracted transient at tt and ss: static inverters/buffers rail to
    rail; tie cells' DC level;
  * the XOR against every sky130_fd_sc_hd cell of the same width.
Against the committed characterisation record (charz.record, written by
`make characterise`), which it refuses when an entry is missing, garbled or
stale: every clocked cell (PFAL, conv, sense) under the four-phase power
clock at tt and ss, every ordered pair of input vectors in both contexts,
against the record's verdict, and one arc per cell against the record's
figure (spotcheck); the static cells' arc likewise.
Once: the abutment array (every cell beside every other, R0/MX/MY) in both
DRC decks. The table goes to stdout and build/reports/harness.md.
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .cdl import library as cdl_library, write_atomic
from .errors import BusizerError


@dataclass
class Row:
    cell: str
    width_um: float = 0.0
    magic: str = "-"
    klayout: str = "-"
    lvs: str = "-"
    sim: str = "-"
    nokit: str = "-"
    seconds: float = 0.0
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures


def _verdict(res, what: str, row: Row) -> str:
    if res.passed:
        return "0" if what in ("magic", "klayout") else "pass"
    row.failures.append(f"{what}: {res.summary()} (see {res.report})")
    return str(res.count) if what in ("magic", "klayout") else "FAIL"


TIE_TOL = 0.01    # a tie cell's Y within 1 % of VDD of its rail


def tie_level_ok(cell: str, vy: float | None, vdd: float) -> bool:
    """Y of a tie cell at DC: tiehi within TIE_TOL * VDD of VDD, tielo of 0
    (either side of the rail)."""
    want = vdd if cell.startswith("tiehi") else 0.0
    return vy is not None and abs(vy - want) <= TIE_TOL * vdd


def _tie_verdict(cell: str, netlist: str, top: str, row: Row) -> str:
    """Tie cells: the DC level of Y at tt and ss (tie_level_ok). The decks
    run in a folder of their own (keyed by the netlist), not beside the
    shared extraction that parallel workers read."""
    from .signoff.common import work_dir
    from .signoff.spice import corner_supply, lib_line, run_ngspice, subckt_ports
    wd = work_dir("tie", top, Path(netlist), SIM_CORNERS)
    bad = []
    for corner in SIM_CORNERS:
        VDD, temp = corner_supply(corner)
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "Y": "y"}
        deck = wd / f"{top}.{corner}.tie.spice"
        deck.write_text("\n".join([f"* {top} DC level", lib_line(corner), f'.include "{netlist}"',
                                   f".temp {temp}", f"VDD vdd 0 {VDD}",
                                   f"X1 {' '.join(conn[p] for p in subckt_ports(netlist, top))} {top}",
                                   ".tran 1n 200n", ".meas tran vy find v(y) at=200n", ".end"]) + "\n")
        r = run_ngspice(deck)
        vy = r.details["meas"].get("vy")
        if not r.passed or not tie_level_ok(cell, vy, VDD):
            bad.append(f"{corner}: Y = {vy} V, want {VDD if cell.startswith('tiehi') else 0.0} V")
    if bad:
        row.failures.append("sim: " + "; ".join(bad))
        return "FAIL"
    return "pass"


def _sim_kind(cell: str) -> str | None:
    if cell.startswith(("tiehi_", "tielo_")):
        return "tie"
    if cell.startswith(("pfal_", "conv_", "sense_")):
        return "charz"
    if cell.startswith("inv_"):
        return "inv"
    if cell.startswith("buf_"):
        return "buf"
    return None


SIM_CORNERS = ("tt", "ss")


def charz_verdict(cell: str, results: list, row: Row) -> str:
    """The extracted cell under the four-phase power clock, every vector,
    every ramp, both Liberty load points, every corner, as the committed
    characterisation record keeps it. "pass": every promised point works;
    "unmet N": N points fail and are rows of reports/unmet.md (the Liberty
    leaves them out); "FAIL": some corner has no specified ramp that works
    with the load stage alone."""
    from .views.unmet import promised, specified
    spec = [r for r in results if specified(r)]
    dead = sorted({r.corner for r in spec} - {r.corner for r in spec if not r.extra_load_ff and r.functional})
    if dead:
        row.failures.append(f"sim: {cell} works at no specified ramp at {', '.join(dead)}: "
                            + "; ".join(v for r in spec if not r.functional for v in r.violations[:1]))
        return "FAIL"
    bad = [r for r in results if promised(r) and not r.functional]
    return f"unmet {len(bad)}" if bad else "pass"


def check_cell(cell: str, gds: str, build: str) -> Row:
    """Every per-cell check but the clocked cells' simulation (spotcheck
    jobs of their own). Runs in a worker; paths are absolute strings."""
    from .charz.netlists import extraction
    from .layout.arrays import tap_row
    from .layout.cells import cell_width_nm, build_cell, gds_name
    from .signoff.klayout_drc import klayout_drc
    from .signoff.lvs import lvs
    from .signoff.magic import magic_drc
    from .signoff.no_kit_cell import no_kit_cell
    from .signoff.spice import sim_static
    from .views.library import cell_circuit

    t0 = time.monotonic()
    row = Row(cell, width_um=cell_width_nm(build_cell(cell)) / 1000)
    top = gds_name(cell)
    work = Path(build) / "harness" / cell
    tr_gds, tr_top = tap_row(cell, outdir=work)
    row.magic = _verdict(magic_drc(tr_gds, tr_top), "magic", row)
    row.klayout = _verdict(klayout_drc(tr_gds, tr_top), "klayout", row)

    circ = cell_circuit(cell)
    try:
        ext = extraction(cell)
    except RuntimeError as e:
        row.failures.append(f"extract: {e}")
        row.lvs = row.sim = "FAIL"
        ext = None
    if ext:
        if circ.devices:
            ref = work / f"{top}.ref.cdl"
            write_atomic(ref, cdl_library([circ], f"{top}: LVS reference from the cell's netlist"))
            row.lvs = _verdict(lvs(ext["lvs"], top, ref, top), "lvs", row)
        else:
            row.lvs = "n/a"  # no devices on either side: nothing for netgen to compare
        kind = _sim_kind(cell)
        if kind == "tie":
            row.sim = _tie_verdict(cell, ext["pex"], top, row)
        elif kind in ("inv", "buf"):
            row.sim = _verdict(sim_static(ext["pex"], top, kind=kind, corners=SIM_CORNERS), "sim", row)
    row.nokit = _verdict(no_kit_cell(Path(gds), top), "nokit", row)
    row.seconds = time.monotonic() - t0
    return row


def check_array(cells: list[str], build: str) -> Row:
    from .layout.arrays import abutment_array
    from .signoff.klayout_drc import klayout_drc
    from .signoff.magic import magic_drc

    t0 = time.monotonic()
    row = Row("(abutment array)")
    gds, top = abutment_array(cells, outdir=Path(build) / "harness" / "_array")
    row.magic = _verdict(magic_drc(gds, top), "magic", row)
    row.klayout = _verdict(klayout_drc(gds, top), "klayout", row)
    row.lvs = row.sim = row.nokit = "n/a"
    row.seconds = time.monotonic() - t0
    return row


def table(rows: list[Row]) -> str:
    head = "| cell | width µm | Magic DRC | KLayout DRC | LVS | extracted sim | not a kit cell | s |"
    out = [head, "|" + "---|" * 8]
    for r in rows:
        w = f"{r.width_um:.2f}" if r.width_um else ""
        out.append(f"| {r.cell} | {w} | {r.magic} | {r.klayout} | {r.lvs} | {r.sim} | {r.nokit} | {r.seconds:.0f} |")
    return "\n".join(out)


RECORD_ROW = "(characterisation record)"


def _recorded(clocked: list[str], statics: list[str], rows: dict[str, Row]) -> tuple[dict, dict, list[str]]:
    """The committed record's results of the cells ({cell: {corner:
    [Result]}}, {cell: {corner: StaticResult}}) and the problems of the
    entries that cannot be used (missing, garbled, stale), each also a
    failure of its cell's row; problems of the record as a whole (the
    additivity block) are returned."""
    from .charz import record
    from .charz.clock import CORNERS
    rec_c, rec_s, whole = {}, {}, []
    for c in clocked + statics + [record.ADDITIVITY]:
        probs = record.stale_entries([c])
        if c == record.ADDITIVITY:
            whole += probs
            continue
        if probs:
            rows[c].failures += [f"record: {p}" for p in probs]
            continue
        if c in clocked:
            rec_c[c] = {k: record.results(c, k) for k in CORNERS}
        else:
            rec_s[c] = {k: record.static_result(c, k) for k in CORNERS}
    return rec_c, rec_s, whole


def run(cells: list[str] | None = None, jobs: int | None = None, build: str = "build",
        array: bool = True) -> list[Row]:
    """Every check of every cell in one pool of workers pinned one per core:
    DRC, LVS and the static simulations per cell (check_cell), and, against
    the committed characterisation record (charz.record), which it refuses
    when an entry is missing, garbled or stale: every clocked cell's
    function at tt and ss over every ordered pair of input vectors in both
    contexts and one arc per cell (spotcheck), the static cells' arc, and
    the abutment array. Writes build/reports/harness.md and the records
    `harness`, `charz` and `spotcheck` that `busizer views`, the product
    statement and the tests read."""
    import dataclasses
    import multiprocessing
    from . import records, spotcheck
    from .charz.cellmodel import cell_model
    from .charz.clock import CORNERS
    from .charz.core import _cpu_queue, _pin_worker
    from .charz.static import STATIC_CHARZ_CELLS
    from .layout.cells import LAYOUT_CELLS, build_library

    known = list(LAYOUT_CELLS)
    cells = list(cells or known)
    unknown = [c for c in cells if c not in known]
    if unknown:
        raise BusizerError(f"unknown cell {', '.join(unknown)}: run 'busizer cells' for the library's cells")
    build_p = Path(build).resolve()
    t0 = time.monotonic()
    paths = build_library(cells, outdir=build_p / "gds")   # places every cell before the workers fork
    print(f"drew {len(cells)} cells into {build_p / 'gds'} ({time.monotonic() - t0:.1f} s)", flush=True)
    jobs = jobs or len(os.sched_getaffinity(0)) or 2
    clocked = sorted((c for c in cells if _sim_kind(c) == "charz"), key=lambda c: -len(cell_model(c).vectors()))
    statics = [c for c in cells if c in STATIC_CHARZ_CELLS]
    rows: dict[str, Row] = {c: Row(c) for c in cells}
    rec_c, rec_s, whole = _recorded(clocked, statics, rows)
    print(f"characterisation record: {len(rec_c) + len(rec_s)} of {len(clocked) + len(statics)} cells fresh"
          + (f"; {len(whole)} problem(s) of the record as a whole" if whole else ""), flush=True)
    runs: dict[str, dict] = {c: {} for c in clocked}
    static_runs = {}
    mp = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        futs = {}
        for c in clocked:           # the long simulations first
            for k, r in spotcheck.jobs_for(c, rec_c.get(c, {}).get(spotcheck.ARC_CORNER, [])):
                futs[ex.submit(spotcheck.run_clocked, c, k, r)] = "clocked"
        for c in cells:
            futs[ex.submit(check_cell, c, str(Path(paths[c]).resolve()), str(build_p))] = "cell"
        for c in statics:
            futs[ex.submit(spotcheck.run_static, c)] = "static"
        if array:
            futs[ex.submit(check_array, cells, str(build_p))] = "array"
        for n, f in enumerate(as_completed(futs), 1):
            kind = futs[f]
            if kind == "clocked":
                c, k, r, res, dt = f.result()
                runs[c][(k, r)] = res
                print(f"[{n}/{len(futs)}] {c:<18} function {k} {r * 1e9:.3g} ns: "
                      f"{'pass' if res.functional else f'{len(res.violations)} violation(s)'} ({dt:.0f} s)",
                      flush=True)
            elif kind == "static":
                c, res, dt = f.result()
                static_runs[c] = res
                print(f"[{n}/{len(futs)}] {c:<18} static arc {spotcheck.ARC_CORNER}: "
                      f"{'pass' if res.functional else 'FAIL'} ({dt:.0f} s)", flush=True)
            else:
                r = f.result()
                failures = (rows[r.cell].failures if r.cell in rows else []) + r.failures
                rows[r.cell] = r
                r.failures = failures
                print(f"[{n}/{len(futs)}] {r.cell:<18} {'checks clean' if not r.failures else 'FAILED'} "
                      f"({r.seconds:.0f} s)", flush=True)
    checked = {}
    for c in clocked:
        if c not in rec_c:
            rows[c].sim = "FAIL"
            continue
        bad, summary = spotcheck.compare_clocked(c, rec_c[c], runs[c])
        checked[c] = summary
        rows[c].failures += [f"sim: {b}" for b in bad]
        verdict = charz_verdict(c, [r for k in CORNERS for r in rec_c[c][k]], rows[c])
        rows[c].sim = "FAIL" if bad else verdict
    for c in statics:
        if c not in rec_s:
            rows[c].sim = "FAIL"
            continue
        bad, summary = spotcheck.compare_static(c, rec_s[c][spotcheck.ARC_CORNER], static_runs[c])
        checked[c] = summary
        bad += [f"static charz {k}: {s.violations[:2]}" for k, s in rec_s[c].items() if not s.functional]
        rows[c].failures += [f"sim: {b}" for b in bad]
        if bad:
            rows[c].sim = "FAIL"
    order = [rows[c] for c in cells] + ([rows["(abutment array)"]] if array else [])
    if cells == known:
        rec_row = Row(RECORD_ROW, failures=list(whole))
        rec_row.magic = rec_row.klayout = rec_row.lvs = rec_row.nokit = "n/a"
        rec_row.sim = "FAIL" if whole else "pass"
        order.append(rec_row)
    text = table(order)
    bad = [f for r in order for f in r.failures]
    summary = (f"{sum(r.passed for r in order)}/{len(order)} clean in "
               f"{time.monotonic() - t0:.0f} s on {jobs} workers")
    rep = build_p / "reports" / "harness.md"
    write_atomic(rep, "# busizer sign-off\n\n" + text + "\n\n" + summary + "\n"
                 + "".join(f"\n- {b}" for b in bad) + "\n")
    if cells == known and array:
        fresh_corners = [k for k in CORNERS if all(k in rec_c.get(c, {}) for c in clocked)
                         and all(k in rec_s.get(c, {}) for c in statics)]
        records.save("charz", {"cells": clocked, "static": statics, "corners": fresh_corners,
                               "record": "src/busizer/charz_record"})
        records.save("spotcheck", {"checked": checked,
                                   "runs": {c: {spotcheck.run_key(k, r): dataclasses.asdict(x)
                                                for (k, r), x in rs.items()} for c, rs in runs.items()}})
        records.save("harness", [dataclasses.asdict(r) | {"passed": r.passed} for r in order])
    print(text)
    print(summary)
    for b in bad:
        print("  " + b)
    return order
