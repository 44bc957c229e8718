"""`busizer check`: every sign-off check on every cell, in parallel, one table.

Per cell (one worker process each):
  * Magic DRC (full style) and the kit's KLayout deck + pin-label deck on the
    cell between taps in a two-row R0 + MX arrangement (a lone cell shows
    latch-up errors until it sits between taps);
  * Magic extraction with parasitics of the lone cell; netgen LVS of it
    against the CDL written from the algebra / the static netlist;
  * the extracted transient at tt and ss: static inverters/buffers rail to
    rail; PFAL, conv and sense cells under the four-phase power clock, driven
    by a PFAL stage and loading one, every input vector against the model;
  * the XOR against every sky130_fd_sc_hd cell of the same width.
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
    every ramp, both Liberty load points, every corner (the library
    characterisation, run once here and read by `busizer views`). "pass":
    every promised point works; "unmet N": N points fail and are rows of
    reports/unmet.md (the Liberty leaves them out); "FAIL": some corner has
    no specified ramp that works with the load stage alone."""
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
    """Every per-cell check but the clocked cells' simulation (charz jobs of
    their own). Runs in a worker; paths are absolute strings."""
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


def run(cells: list[str] | None = None, jobs: int | None = None, build: str = "build",
        array: bool = True) -> list[Row]:
    """Every check of every cell in one pool of workers pinned one per core:
    DRC, LVS and the static simulations per cell (check_cell), the
    characterisation of every clocked cell at every corner (one job per cell
    and corner, the longest first), the static cells' characterisation, and
    the abutment array. Writes build/reports/harness.md, build/charz/ and the
    records `harness` and `charz` that `busizer views` and the tests read."""
    import dataclasses
    import multiprocessing
    from . import records
    from .charz.bench import LOADS_FF
    from .charz.cellmodel import cell_model
    from .charz.clock import CORNERS, RAMPS
    from .charz.core import _cpu_queue, _job, _pin_worker, _static_job, sort_results, write_json
    from .charz.netlists import charz_dir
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
    rows: dict[str, Row] = {}
    charz: dict[str, list] = {c: [] for c in clocked}
    static_res = []
    mp = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, jobs),)) as ex:
        futs = {}
        for c in clocked:           # the long simulations first
            for k in CORNERS:
                futs[ex.submit(_job, c, k, RAMPS, LOADS_FF)] = "charz"
        for c in cells:
            futs[ex.submit(check_cell, c, str(Path(paths[c]).resolve()), str(build_p))] = "cell"
        for c in statics:
            for k in CORNERS:
                futs[ex.submit(_static_job, c, k)] = "static"
        if array:
            futs[ex.submit(check_array, cells, str(build_p))] = "array"
        for n, f in enumerate(as_completed(futs), 1):
            kind = futs[f]
            if kind == "charz":
                c, k, res, dt = f.result()
                charz[c] += res
                ok = all(r.functional for r in res)
                print(f"[{n}/{len(futs)}] {c:<18} charz {k}: {'pass' if ok else 'some points fail'} ({dt:.0f} s)",
                      flush=True)
            elif kind == "static":
                c, k, res, dt = f.result()
                static_res.append(res)
                print(f"[{n}/{len(futs)}] {c:<18} static charz {k}: "
                      f"{'pass' if res.functional else 'FAIL'} ({dt:.0f} s)", flush=True)
            else:
                r = f.result()
                rows[r.cell] = r
                print(f"[{n}/{len(futs)}] {r.cell:<18} {'checks clean' if r.passed else 'FAILED'} "
                      f"({r.seconds:.0f} s)", flush=True)
    for c, res in charz.items():
        rows[c].sim = charz_verdict(c, res, rows[c])
    for s in static_res:
        if not s.functional:
            rows[s.cell].failures.append(f"static charz {s.corner}: {s.violations[:2]}")
    order = [rows[c] for c in cells] + ([rows["(abutment array)"]] if array else [])
    text = table(order)
    bad = [f for r in order for f in r.failures]
    summary = (f"{sum(r.passed for r in order)}/{len(order)} clean in "
               f"{time.monotonic() - t0:.0f} s on {jobs} workers")
    rep = build_p / "reports" / "harness.md"
    write_atomic(rep, "# busizer sign-off\n\n" + text + "\n\n" + summary + "\n"
                 + "".join(f"\n- {b}" for b in bad) + "\n")
    all_res = sort_results([r for res in charz.values() for r in res])
    write_json(all_res, charz_dir() / "charz.json")
    if cells == known and array:
        records.save("charz", {"cells": clocked, "static": statics, "corners": list(CORNERS)})
        records.save("harness", [dataclasses.asdict(r) | {"passed": r.passed} for r in order])
    print(text)
    print(summary)
    for b in bad:
        print("  " + b)
    return order
