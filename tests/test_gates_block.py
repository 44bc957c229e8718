"""The block flow's gates (busizer.pnr), each tried just inside and just
outside its limit on synthetic tool reports, DEF text and netlists: route
violations, unrouted nets, merge errors, block DRC counts, the routed
netlist, LEF problems, the tap pitch and the antenna report.

Standalone: nothing here reads build/records or runs OpenROAD."""
import re
from pathlib import Path

import pytest

from busizer import names, template as T
from busizer.pnr import flow, reports
from busizer.pnr.verilog import parse_verilog
from busizer.signoff.common import CheckResult
from conftest import CASES, need_tool

LEF = Path(__file__).resolve().parents[1] / "lib" / "busizer.lef"
TAP = names.full("tap_1")
BUF = names.full("pfal_buf_1")


def _clean_block(**kw) -> flow.BlockResult:
    """A block whose every gate is just inside: all counts 0, LVS matched."""
    r = flow.BlockResult("bzt_blk", drt_violations=0, unrouted_nets=0, magic_drc=0, klayout_drc=0,
                         lvs_match=True, merge_errors=0, antenna_violations=0)
    for k, v in kw.items():
        setattr(r, k, v)
    return r


# ---------------------------------------------------------------- the verdict

def test_block_verdict_all_gates_inside_passes():
    r = _clean_block()
    assert r.failures() == [] and r.passed


VERDICT_FAULTS = {
    "drt-1": ("drt_violations", 1, r"detailed-route violations: 1"),
    "drt-none": ("drt_violations", None, r"detailed-route violations: not measured"),
    "unrouted-1": ("unrouted_nets", 1, r"unrouted nets: 1"),
    "unrouted-none": ("unrouted_nets", None, r"unrouted nets: not measured"),
    "merge-1": ("merge_errors", 1, r"merge errors .*: 1"),
    "merge-none": ("merge_errors", -1, r"merge errors .*: -1"),
    "magic-1": ("magic_drc", 1, r"Magic DRC errors on the merged block: 1"),
    "magic-none": ("magic_drc", None, r"Magic DRC errors on the merged block: not measured"),
    "klayout-1": ("klayout_drc", 1, r"KLayout DRC items on the merged block: 1"),
    "klayout-none": ("klayout_drc", None, r"KLayout DRC items on the merged block: not measured"),
    "antenna-none": ("antenna_violations", None, r"antenna check: not measured"),
    "lvs": ("lvs_match", False, r"block LVS: the extracted block does not match"),
    "lef-1": ("lef_problems", ["busizer__inv_1 pin A: off its shape"], r"LEF-vs-GDS problems: 1"),
    "netlist-1": ("netlist_problems", ["('pa1', 'A'): input a1 routed a2"], r"routed-vs-input netlist problems: 1"),
    "taps-1": ("tap_problems", ["u1 (pfal_buf_1) in row y=0.00: 14.54 um from a tap"], r"tap distance problems: 1"),
}


@pytest.mark.parametrize("fault", sorted(VERDICT_FAULTS))
def test_block_verdict_one_gate_outside_fails(fault):
    field, value, why = VERDICT_FAULTS[fault]
    r = _clean_block(**{field: value})
    assert not r.passed
    assert len(r.failures()) == 1 and re.search(why, r.failures()[0]), r.failures()


def test_block_verdict_antenna_violations_do_not_hide_in_the_verdict():
    """Antenna violations are a row of the unmet list (the record's
    antenna_violations), not a block failure; the record carries the count."""
    r = _clean_block(antenna_violations=2, antenna_nets=["n1", "n2"])
    assert r.passed
    rec = flow.record(r)
    assert rec["antenna_violations"] == 2 and rec["antenna_nets"] == ["n1", "n2"]
    assert rec["failures"] == [] and rec["passed"]


# ---------------------------------------------------------------- route violations

DRT_ONE = """violation type: Short
\tsrcs: net:a1 net:a2
\tbbox = ( 10.23, 5.44 ) - ( 10.37, 5.61 ) on Layer met1
"""


def test_route_violations_none():
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert reports.route_violations("", log) == 0


@pytest.mark.parametrize("report,log", [
    (DRT_ONE, "[INFO DRT-0199]   Number of violations = 1.\n"),
    (DRT_ONE, ""),                                                # the report alone
    ("", "[INFO DRT-0199]   Number of violations = 1.\n"),        # the log alone
], ids=["both", "report", "log"])
def test_route_violations_one(report, log):
    assert reports.route_violations(report, log) == 1


def test_unrouted_nets_none():
    stages, counts, done = flow.parse_openroad_output("BZ_STAGE detail_route 1.00\nBZ_COUNT unrouted_nets 0\n"
                                                      "BZ_DONE\n")
    assert done and [s.name for s in stages] == ["detail_route"] and counts["unrouted_nets"] == 0
    assert _clean_block(unrouted_nets=counts["unrouted_nets"]).passed


def test_unrouted_nets_one():
    counts = flow.parse_openroad_output("BZ_STAGE detail_route 1.00\nBZ_COUNT unrouted_nets 1\nBZ_DONE\n")[1]
    assert counts["unrouted_nets"] == 1
    assert _clean_block(unrouted_nets=counts["unrouted_nets"]).failures() == ["unrouted nets: 1"]
    # a flow that stopped early has no count: the block fails on "not measured"
    stages, counts, done = flow.parse_openroad_output("BZ_STAGE read 0.10\n[ERROR GPL-0001] x\n")
    assert not done and "unrouted_nets" not in counts
    assert not _clean_block(unrouted_nets=counts.get("unrouted_nets")).passed


# ---------------------------------------------------------------- merge

def test_merge_errors_none():
    assert reports.merge_errors("BZ_MERGE errors 0\nBZ_MERGE cells 31\n") == 0


@pytest.mark.parametrize("out,n", [
    ("BZ_MERGE empty_cell busizer__pfal_buf_1\nBZ_MERGE errors 1\nBZ_MERGE cells 31\n", 1),
    ("BZ_MERGE orphan_cell stray\nBZ_MERGE errors 1\n", 1),
    ("ERROR: reading DEF\n", -1),                                 # the script died first
], ids=["empty", "orphan", "no-summary"])
def test_merge_errors_found(out, n):
    assert reports.merge_errors(out) == n


# ---------------------------------------------------------------- block DRC counts

def _magic(stdout: str) -> CheckResult:
    """A Magic DRC result as the sign-off reads it from magic's BZ_ lines."""
    from busizer.signoff.magic import parse_magic_output
    p = parse_magic_output(stdout)
    done = p["done"] and p["total"] is not None and not p["errors"]
    return CheckResult("magic_drc", "bzt_blk", passed=done and p["total"] == 0,
                       count=p["total"] if p["total"] is not None else -1,
                       details={"complete": done, "errors": p["errors"]})


def _klayout(tmp_path, items) -> CheckResult:
    """A KLayout DRC result from a report database with `items` items
    (None: the deck wrote no report)."""
    from busizer.signoff.klayout_drc import parse_lyrdb
    if items is None:
        return CheckResult("klayout_drc", "bzt_blk", passed=False, count=0,
                           details={"errors": ["no report written"]})
    body = "".join("<item><category>'m1.2'</category><cell>bzt_blk</cell><values/></item>"
                   for _ in range(items))
    p = tmp_path / f"r{items}.lyrdb"
    p.write_text("<?xml version=\"1.0\" encoding=\"utf-8\"?><report-database><top-cell>bzt_blk</top-cell>"
                 "<categories><category><name>'m1.2'</name><description>met1 spacing</description>"
                 f"</category></categories><cells/><items>{body}</items></report-database>")
    t = parse_lyrdb(p)["total"]
    return CheckResult("klayout_drc", "bzt_blk", passed=t == 0, count=t, details={"errors": []})


MAGIC_ONE = ("BZ_DRC_RULE\t1\tMetal1 spacing < 0.14um (met1.2)\n"
             "BZ_DRC_BOX\tMetal1 spacing < 0.14um (met1.2)\t10.0 5.4 10.1 5.5\nBZ_DRC_TOTAL\t1\nBZ_DONE\n")
DRC_CASES = {
    "magic-0": ("magic", "BZ_DRC_TOTAL\t0\nBZ_DONE\n", 0),
    "magic-1": ("magic", MAGIC_ONE, 1),
    "magic-unfinished": ("magic", "BZ_DRC_TOTAL\t0\nBZ_ERROR\tcannot load bzt_blk\n", None),
    "klayout-0": ("klayout", 0, 0),
    "klayout-1": ("klayout", 1, 1),
    "klayout-no-report": ("klayout", None, None),
}


@pytest.mark.parametrize("case", sorted(DRC_CASES))
def test_block_drc_count(case, tmp_path):
    """The counts the block takes from Magic's `drc listall why` lines and
    KLayout's report database: 0 passes, 1 fails, and a run that did not
    finish is no count at all (and fails)."""
    tool, report, want = DRC_CASES[case]
    res = _magic(report) if tool == "magic" else _klayout(tmp_path, report)
    n = flow.checked_count(res)
    assert n == want
    block = _clean_block(**{"magic_drc" if tool == "magic" else "klayout_drc": n})
    assert block.passed is (want == 0)


# ---------------------------------------------------------------- routed netlist

def _demo():
    return parse_verilog((CASES / "pnr" / "bz_demo.v").read_text())


def test_routed_netlist_same_connections_passes():
    """Taps, fillers and decaps the router added and power pins are not
    logic: the routed netlist with them is the input netlist."""
    text = (CASES / "pnr" / "bz_demo.v").read_text()
    routed = text.replace("endmodule", f"  {TAP} TAP_0_0 (.VPWR(VPWR), .VGND(VGND));\n"
                          f"  {names.full('decap_4')} FILLER_0_1 (.VPWR(VPWR), .VGND(VGND));\nendmodule")
    assert flow.netlist_problems(_demo(), parse_verilog(routed)) == []


def test_routed_netlist_one_pin_moved_fails():
    text = (CASES / "pnr" / "bz_demo.v").read_text()
    routed = text.replace(".A(a1),  .A_N(a1_n),  .Y(a2)", ".A(a2),  .A_N(a1_n),  .Y(a2)")
    assert routed != text
    assert flow.netlist_problems(_demo(), parse_verilog(routed)) == ["('pa1', 'A'): input a1 routed a2"]


# ---------------------------------------------------------------- block LVS

INV = """.subckt bzt_inv A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
.ends
"""


def _block_spice(top: str, second_input: str) -> str:
    return INV + (f".subckt {top} a y VPWR VGND\n"
                  "Xu1 a m VPWR VGND bzt_inv\n"
                  f"Xu2 {second_input} y VPWR VGND bzt_inv\n.ends\n")


@pytest.mark.parametrize("second_input,match", [("m", True), ("a", False)], ids=["same", "rewired"])
def test_block_lvs_netlist_mismatch(tmp_path, second_input, match):
    """netgen on a two-cell block, as the flow compares the extracted block
    with the routed netlist: the same netlist matches, one input rewired does
    not. Each case has a top of its own (its own sign-off folder)."""
    need_tool("netgen")
    from busizer.signoff.lvs import lvs
    top = f"bzt_blk_{'same' if match else 'rewired'}"
    lay = tmp_path / f"{top}.spice"
    lay.write_text(_block_spice(top, "m"))
    ref = tmp_path / f"{top}.ref.spice"
    ref.write_text(_block_spice(top, second_input))
    r = lvs(lay, top, ref, top)
    assert r.passed is match
    assert (r.details["badelements"] == 0 and not r.details["bad_text"]) is match
    assert ("Circuits match uniquely." in Path(r.details["report_file"]).read_text()) is match


# ---------------------------------------------------------------- tap pitch

def _widths() -> dict[str, int]:
    """Cell widths in nm from the committed LEF."""
    out, cell = {}, None
    for line in LEF.read_text().splitlines():
        m = re.match(r"MACRO\s+(\S+)", line)
        if m:
            cell = m.group(1)
        m = re.match(r"\s+SIZE\s+([\d.]+)\s+BY", line)
        if m and cell:
            out[cell] = round(float(m.group(1)) * 1000)
    return out


def _row_def(gap_nm: int, widths) -> str:
    """One routed row: two taps whose centres are gap_nm apart and a PFAL
    buffer centred on the middle of the gap (the point farthest from both)."""
    tw, bw = widths[TAP], widths[BUF]
    x0 = 10000
    mid = x0 + tw // 2 + gap_nm // 2
    comps = [("TAP_0_0", TAP, x0), ("TAP_0_1", TAP, x0 + gap_nm), ("u1", BUF, mid - bw // 2)]
    lines = ["VERSION 5.8 ;", "DIVIDERCHAR \"/\" ;", "BUSBITCHARS \"[]\" ;", "DESIGN bzt_row ;",
             "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 60000 16320 ) ;",
             f"COMPONENTS {len(comps)} ;"]
    lines += [f"    - {n} {c} + {'FIXED' if c == TAP else 'PLACED'} ( {x} 5440 ) N ;" for n, c, x in comps]
    lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("delta", [-2, 0], ids=["under", "at"])
def test_tap_gap_at_or_under_the_pitch_passes(delta):
    w = _widths()
    assert T.TAP_MAX_PITCH % 2 == 0
    text = _row_def(T.TAP_MAX_PITCH + delta, w)
    assert flow.check_tap_distance(text, w, TAP, T.TAP_MAX_PITCH // 2) == []


def test_tap_gap_over_the_pitch_fails():
    """2 nm over: the middle of the gap is 1 nm past LU.2's distance from
    both taps, although the buffer's ends are well within it."""
    w = _widths()
    text = _row_def(T.TAP_MAX_PITCH + 2, w)
    bad = flow.check_tap_distance(text, w, TAP, T.TAP_MAX_PITCH // 2)
    assert len(bad) == 1 and bad[0].startswith(f"u1 ({BUF}) in row y=5.44: 14.54 um"), bad
    assert flow.farthest_from_taps(0, 100, [0, T.TAP_MAX_PITCH + 2]) == 100
    assert flow.farthest_from_taps(0, T.TAP_MAX_PITCH + 2, [0, T.TAP_MAX_PITCH + 2]) \
        == T.TAP_MAX_PITCH // 2 + 1


def _row_end_def(reach_nm: int, widths) -> str:
    """One tap and, past it, a PFAL buffer whose far end is reach_nm from the
    tap's centre (the end of a row beyond its last tap)."""
    tw, bw = widths[TAP], widths[BUF]
    x0 = 1000
    comps = [("TAP_0_0", TAP, x0), ("u1", BUF, x0 + tw // 2 + reach_nm - bw)]
    lines = ["VERSION 5.8 ;", "DESIGN bzt_row ;", "UNITS DISTANCE MICRONS 1000 ;", f"COMPONENTS {len(comps)} ;"]
    lines += [f"    - {n} {c} + {'FIXED' if c == TAP else 'PLACED'} ( {x} 0 ) N ;" for n, c, x in comps]
    return "\n".join(lines + ["END COMPONENTS", "END DESIGN", ""])


@pytest.mark.parametrize("delta", [0, 1], ids=["at", "over"])
def test_tap_row_end(delta):
    """The far end of a row: a cell ending exactly TAP_MAX_PITCH / 2 from the
    last tap passes, 1 nm farther fails."""
    w = _widths()
    bad = flow.check_tap_distance(_row_end_def(T.TAP_MAX_PITCH // 2 + delta, w), w, TAP, T.TAP_MAX_PITCH // 2)
    assert bad == ([] if delta == 0 else [f"u1 ({BUF}) in row y=0.00: 14.54 um from a tap"])


# ---------------------------------------------------------------- antenna report

# check_antennas' report file as OpenROAD writes it (ant::AntennaChecker:
# "Net: ", "  Pin:   inst/pin (cell)", "    Layer: ", the ratios, "(VIOLATED)")
ANT_NET_OK = """Net: a1
  Pin:   pa1/A (busizer__pfal_buf_1)
    Layer: met1
      Partial area ratio:   45.20
      Required ratio:  400.00 (Gate area) 
      Cumulative area ratio:   45.20
      Required ratio:    0.00 (Cumulative area) 
      Partial area ratio:  112.10
      Required ratio: 2200.00 (Side area) 
      Cumulative area ratio:  112.10
      Required ratio:    0.00 (Cumulative side area) 


"""

ANT_NET_BAD = """Net: a2
  Pin:   pa2/A (busizer__pfal_buf_1)
    Layer: met1
      Partial area ratio:  401.30
      Required ratio:  400.00 (Gate area) (VIOLATED)
      Partial area ratio: 2300.00
      Required ratio: 2200.00 (Side area) (VIOLATED)
      Cumulative area ratio: 2300.00
      Required ratio:    0.00 (Cumulative side area) 

  Pin:   pn/A (busizer__pfal_and2_1)
    Layer: met2
      Partial area ratio:  401.30
      Required ratio:  400.00 (Gate area) (VIOLATED)


"""


# tests/cases/pnr/antenna_one_net.rpt is what OpenROAD wrote for the routed
# bz_demo read with the kit's tech LEF given ANTENNAAREARATIO 23 on every
# routing layer (din_n's met2 reaches 24.33); at 25 it wrote an empty report
# and "Found 0 net violations.".
REAL_ONE = (CASES / "pnr" / "antenna_one_net.rpt").read_text()


def test_antenna_real_report_one_net():
    log = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
    assert reports.antenna_nets(REAL_ONE) == ["din_n"]
    assert reports.antenna_violations(REAL_ONE, log) == 1


def test_antenna_real_report_none():
    """The same block at ratio 25: OpenROAD writes an empty report."""
    assert reports.antenna_violations("", "[INFO ANT-0002] Found 0 net violations.\n"
                                          "[INFO ANT-0001] Found 0 pin violations.\n") == 0
    # the lines within their ratios in the real report are no violation
    clean = REAL_ONE.replace("(Gate area) (VIOLATED)", "(Gate area) ")
    assert reports.antenna_nets(clean) == []


@pytest.mark.parametrize("text,log", [
    ("", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    (ANT_NET_OK, ""),                         # a -verbose report: a net within its ratios
], ids=["empty", "verbose-clean"])
def test_antenna_report_no_violation(text, log):
    assert reports.antenna_nets(text) == []
    assert reports.antenna_violations(text, log) == 0


@pytest.mark.parametrize("text,log", [
    (ANT_NET_BAD, "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"),
    (ANT_NET_OK + ANT_NET_BAD, ""),           # one violating net among clean ones, two pins, two layers
    ("", "[INFO ANT-0002] Found 1 net violations.\n"),   # the log alone
], ids=["report+log", "verbose", "log"])
def test_antenna_report_one_violating_net(text, log):
    assert reports.antenna_violations(text, log) == 1
    if text:
        assert reports.antenna_nets(text) == ["a2"]


# ---------------------------------------------------------------- run folders, threads

def test_every_block_has_its_own_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path))
    a, b = flow.run_dir("bz_demo"), flow.run_dir("add8")
    assert a != b and a.parent == b.parent == tmp_path / "pnr"


def test_openroad_threads_follow_the_affinity():
    """A process allowed one CPU gives OpenROAD (and the block's KLayout) one
    thread, whatever the machine has."""
    import os
    import subprocess
    import sys
    cpu = min(os.sched_getaffinity(0))
    code = (f"import os; os.sched_setaffinity(0, {{{cpu}}}); "
            "from busizer.pnr.flow import tool_threads; print(tool_threads(), os.cpu_count())")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60, check=True)
    threads, cpus = map(int, out.stdout.split())
    assert threads == 1
    assert flow.tool_threads() == len(os.sched_getaffinity(0))


# ---------------------------------------------------------------- merge, in KLayout

def _merge_case(tmp_path, cells):
    """A routed DEF of one tap and one filler, merged with a GDS that holds
    `cells` (the tap and the filler, or the tap alone)."""
    from busizer.layout.cells import build_cell
    from busizer.layout.geom import new_library, write_library
    lib = new_library("bzt_cells")
    for c in cells:
        lib.add(build_cell(c))
    gds = tmp_path / "cells.gds"
    write_library(lib, gds)
    d = tmp_path / "bzt_merge.def"
    d.write_text("\n".join([
        "VERSION 5.8 ;", "DIVIDERCHAR \"/\" ;", "BUSBITCHARS \"[]\" ;", "DESIGN bzt_merge ;",
        "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 1380 5440 ) ;", "COMPONENTS 2 ;",
        f"    - t0 {TAP} + FIXED ( 0 0 ) N ;", f"    - f0 {names.full('fill_2')} + PLACED ( 460 0 ) N ;",
        "END COMPONENTS", "END DESIGN", ""]))
    out = tmp_path / "merged.gds"
    run, n = flow.merge_gds(d, [flow.tech_lef(), LEF], [gds], "bzt_merge", out, tmp_path)
    return run, n, out


def test_merge_every_cell_drawn_passes(tmp_path):
    need_tool("klayout")
    run, n, out = _merge_case(tmp_path, ["tap_1", "fill_2"])
    assert n == 0 and out.exists(), run.stdout[-2000:]


def test_merge_a_cell_missing_from_the_gds_fails(tmp_path):
    """The filler is in the LEF and the DEF but not in the GDS: its cell
    stays empty in the merged block."""
    need_tool("klayout")
    run, n, _ = _merge_case(tmp_path, ["tap_1"])
    assert n == 1 and f"BZ_MERGE empty_cell {names.full('fill_2')}" in run.stdout, run.stdout[-2000:]
