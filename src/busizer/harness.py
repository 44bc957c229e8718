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


def _tie_verdict(cell: str, netlist: str, top: str, row: Row) -> str:
    """Tie cells: the DC level of Y at tt and ss (within 1 % of its rail)."""
    from .signoff.spice import corner_supply, lib_line, run_ngspice, subckt_ports
    wd = Path(netlist).parent
    bad = []
    for corner in SIM_CORNERS:
        VDD, temp = corner_supply(corner)
        want = VDD if cell.startswith("tiehi") else 0.0
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "Y": "y"}
        deck = wd / f"{top}.{corner}.tie.spice"
        deck.write_text("\n".join([f"* {top} DC level", lib_line(corner), f'.include "{netlist}"',
                                   f".temp {temp}", f"VDD vdd 0 {VDD}",
                                   f"X1 {' '.join(conn[p] for p in subckt_ports(netlist, top))} {top}",
                                   ".tran 1n 200n", ".meas tran vy find v(y) at=200n", ".end"]) + "\n")
        r = run_ngspice(deck)
        vy = r.details["meas"].get("vy")
        if not r.passed or vy is None or abs(vy - want) > 0.01 * VDD:
            bad.append(f"{corner}: Y = {vy} V, want {want} V")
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


def _charz_verdict(cell: str, netlist: str, row: Row) -> str:
    """The extracted cell under the four-phase power clock (driven by a PFAL
    stage, loading one), every vector, at the specified mid ramp, tt and ss."""
    from .charz import RAMPS, characterise
    bad = []
    for corner in SIM_CORNERS:
        res = characterise(cell, corner, (RAMPS[1],), dut_netlist=netlist, tag="harness", log=None)
        bad += [f"{corner} {r.ramp_ns:.3g} ns: {v}" for r in res if not r.functional for v in r.violations]
    if bad:
        row.failures.append(f"sim: {len(bad)} violations: " + "; ".join(bad[:4]))
        return "FAIL"
    return "pass"


def check_cell(cell: str, gds: str, build: str) -> Row:
    """Every per-cell check. Runs in a worker; paths are absolute strings."""
    from .layout.arrays import tap_row
    from .layout.cells import cell_width_nm, build_cell, gds_name
    from .signoff.klayout_drc import klayout_drc
    from .signoff.lvs import lvs
    from .signoff.magic import extract, magic_drc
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
    ext = extract(Path(gds), top, pex=bool(circ.devices))
    if not ext.passed:
        row.failures.append(f"extract: {ext.summary()}")
        row.lvs = row.sim = "FAIL"
    else:
        if circ.devices:
            ref = work / f"{top}.ref.cdl"
            write_atomic(ref, cdl_library([circ], f"{top}: LVS reference from the cell's netlist"))
            row.lvs = _verdict(lvs(ext.details["lvs_spice"], top, ref, top), "lvs", row)
        else:
            row.lvs = "n/a"  # no devices on either side: nothing for netgen to compare
        kind = _sim_kind(cell)
        if kind == "tie":
            row.sim = _tie_verdict(cell, ext.details["pex_spice"], top, row)
        elif kind == "charz":
            row.sim = _charz_verdict(cell, ext.details["pex_spice"], row)
        elif kind:
            row.sim = _verdict(sim_static(ext.details["pex_spice"], top, kind=kind), "sim", row)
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
    from .layout.cells import LAYOUT_CELLS, build_library

    known = list(LAYOUT_CELLS)
    cells = list(cells or known)
    unknown = [c for c in cells if c not in known]
    if unknown:
        raise BusizerError(f"unknown cell {', '.join(unknown)}: run 'busizer cells' for the library's cells")
    build_p = Path(build).resolve()
    t0 = time.monotonic()
    paths = build_library(cells, outdir=build_p / "gds")
    print(f"drew {len(cells)} cells into {build_p / 'gds'} ({time.monotonic() - t0:.1f} s)", flush=True)
    jobs = jobs or len(os.sched_getaffinity(0)) or 2
    rows: dict[str, Row] = {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(check_cell, c, str(Path(paths[c]).resolve()), str(build_p)): c for c in cells}
        if array:
            futs[ex.submit(check_array, cells, str(build_p))] = "(abutment array)"
        for k, f in enumerate(as_completed(futs), 1):
            r = f.result()
            rows[r.cell] = r
            print(f"[{k}/{len(futs)}] {r.cell:<18} {'clean' if r.passed else 'FAILED'} ({r.seconds:.0f} s)",
                  flush=True)
    order = [rows[c] for c in cells] + ([rows["(abutment array)"]] if array else [])
    text = table(order)
    bad = [f for r in order for f in r.failures]
    summary = (f"{sum(r.passed for r in order)}/{len(order)} clean in "
               f"{time.monotonic() - t0:.0f} s on {jobs} workers")
    rep = build_p / "reports" / "harness.md"
    write_atomic(rep, "# busizer sign-off\n\n" + text + "\n\n" + summary + "\n"
                 + "".join(f"\n- {b}" for b in bad) + "\n")
    print(text)
    print(summary)
    for b in bad:
        print("  " + b)
    return order
