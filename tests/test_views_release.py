"""The committed views (lib/, datasheets/) against the ones regenerated from
source, one arc per cell re-simulated, damaged copies caught, and OpenSTA
reading every Liberty with a netlist."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from conftest import CASES, need_tool, record

from busizer.charz.clock import CORNERS
from busizer.charz.static import STATIC_CHARZ_CELLS
from busizer.charz.record import clocked_cells
from busizer.views.consistency import check_committed, compare_text, damage_liberty, resim_agrees, table_value
from busizer.views.liberty_charz import liberty_name

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
CLOCKED = clocked_cells()


def committed(corner: str) -> str:
    return (LIB / f"{liberty_name(corner)}.lib").read_text()


@pytest.fixture(scope="module")
def regenerated():
    """The views `make library` rendered under build/views (record `views`)."""
    return {k: Path(v) for k, v in record("views")["paths"].items()}


def test_make_library_found_no_difference():
    assert record("views")["problems"] == []


def test_committed_lef_liberty_verilog_equal_regenerated(regenerated):
    files = {k: v for k, v in regenerated.items() if k == "lef" or k.startswith("lib_") or k == "verilog"}
    assert len(files) == 2 + len(CORNERS)
    assert check_committed(ROOT, files) == []


def test_committed_views_and_reports_equal_regenerated(regenerated):
    from busizer.views.release import compare_with_committed
    assert compare_with_committed(ROOT, regenerated, Path(regenerated["report"]).parents[1]) == []
    assert len(list((ROOT / "datasheets").glob("*.md"))) >= 20


def test_a_changed_datasheet_number_is_caught(regenerated, tmp_path):
    import shutil
    from busizer.views.release import compare_with_committed
    repo = tmp_path / "repo"
    for d in ("lib", "datasheets", "reports"):
        shutil.copytree(ROOT / d, repo / d)
    page = repo / "datasheets" / "busizer__pfal_fa_1.md"
    text = page.read_text()
    i = text.index("| tt_025C_1v80 |")
    j = text.index("|", text.index("|", i + 1) + 1)      # the ramp column, then the energy
    k = text.index("|", j + 1)
    page.write_text(text[:j + 1] + " 999 " + text[k:])
    probs = compare_with_committed(repo, regenerated, Path(regenerated["report"]).parents[1])
    assert len(probs) == 1 and "busizer__pfal_fa_1.md" in probs[0], probs


def test_damaged_liberty_is_caught(regenerated):
    """A copy of the tt Liberty with one delay halved fails the comparison
    with the regenerated file, at that one number."""
    good = committed("tt")
    bad = damage_liberty(good, "busizer__pfal_xor2_1", "Y")
    v_good = table_value(good, "busizer__pfal_xor2_1", "Y", "PC", "cell_rise")
    v_bad = table_value(bad, "busizer__pfal_xor2_1", "Y", "PC", "cell_rise")
    assert v_bad == pytest.approx(v_good / 2, rel=1e-3)
    probs = compare_text(bad, Path(regenerated["lib_tt"]).read_text(), "tt")
    assert len(probs) == 1 and "committed" in probs[0], probs
    assert compare_text(good, Path(regenerated["lib_tt"]).read_text(), "tt") == []


def _arc_table(cell: str) -> float:
    """The committed tt Liberty's entry at the arc busizer check re-simulates
    (spotcheck): a clocked cell's first output's cell_rise at its table's
    first point, a static cell's at the middle of its slew x load table."""
    from busizer import names
    from busizer.charz.cellmodel import cell_model
    if cell in STATIC_CHARZ_CELLS:
        return table_value(committed("tt"), names.full(cell), "Y", "A", "cell_rise", 1, 1)
    m = cell_model(cell)
    return table_value(committed("tt"), names.full(cell), m.outputs[0], "A" if m.kind == "sense" else "PC",
                       "cell_rise", 0, 0)


@pytest.mark.parametrize("cell", CLOCKED + list(STATIC_CHARZ_CELLS))
def test_one_arc_resimulated_by_the_check_within_10_percent(cell):
    """busizer check re-simulated one arc per cell (record `spotcheck`): the
    committed Liberty's entry there within 10 % of the fresh figure."""
    arc = record("spotcheck")["checked"][cell]["arc"]
    table = _arc_table(cell)
    assert abs(table - arc["record_ns"]) <= 1e-4 * abs(table) + 5e-6, (cell, table, arc)
    assert resim_agrees(table, arc["check_ns"]), f"{cell} {arc['arc']}: table {table}, fresh {arc['check_ns']}"
    if cell == "pfal_xor2_1":
        # the halved copy would not pass this check either
        bad = table_value(damage_liberty(committed("tt"), "busizer__pfal_xor2_1", "Y"),
                          "busizer__pfal_xor2_1", "Y", "PC", "cell_rise")
        assert not resim_agrees(bad, arc["check_ns"])


def test_every_liberty_parses_with_clock_pc_and_tables():
    from liberty.parser import parse_liberty
    for k in CORNERS:
        lib = parse_liberty(committed(k))
        cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
        assert "busizer__pfal_fa_1" in cells and "busizer__pfal_nand2_1" in cells
        fa = cells["busizer__pfal_fa_1"]
        pins = {str(p.args[0]).strip('"'): p for p in fa.get_groups("pin")}
        assert str(pins["PC"]["clock"]) == "true"
        # the energy is the cell's dissipation, on the output pins over PC's
        # transition x the load (none on PC itself: it would count twice)
        assert not pins["PC"].get_groups("internal_power")
        axes = tuple(len(x) for x in tabled_axes(committed(k), "busizer__pfal_fa_1"))
        for rail in ("SUM", "SUM_N", "COUT", "COUT_N"):
            ip = pins[rail].get_groups("internal_power")
            assert len(ip) == 1 and str(ip[0]["related_pin"]).strip('"') == "PC"
            e = ip[0].get_group("rise_power").get_array("values")
            assert e.shape == axes and (e > 0).all() and (e < 0.2).all(), e      # pJ per cycle
            assert (ip[0].get_group("fall_power").get_array("values") == 0).all()
        kinds = {str(t["timing_type"]) for t in pins["A"].get_groups("timing")}
        assert kinds == {"setup_rising", "hold_rising"}
        for y in ("SUM", "COUT"):
            arc = pins[y].get_groups("timing")[0]
            assert str(arc["timing_type"]) == "rising_edge"
            rise = arc.get_group("cell_rise").get_array("values")
            tran = arc.get_group("rise_transition").get_array("values")
            assert (rise > 0).all()
            assert rise.shape == tran.shape == tuple(len(x) for x in tabled_axes(committed(k), "busizer__pfal_fa_1"))
            if rise.shape[1] == 2:
                assert (tran[:, 1] > tran[:, 0]).all()      # more load, slower edge
                if y == "COUT":
                    assert (rise[:, 1] > rise[:, 0]).all()  # more load, later
                # SUM's worst rise delay is its slowest vector, one whose rail fights
                # the residue left from the cycle before; 10 fF more damps that
                # fight (ss and ff: 2.40 -> 2.26 ns and 0.48 -> 0.44 ns), so SUM's
                # delay need not grow with load while its edge still slows


def tabled_axes(lib_text: str, cell: str) -> tuple[list[float], list[float]]:
    """(PC transitions, loads) of the first output table of a clocked cell:
    the table's own index_1/index_2 where given, else the template's."""
    import re
    def nums(t):
        return [float(x) for x in t.split(",")]
    tmpl = re.search(r"lu_table_template \(busizer_pc_load\) \{\s*variable_1[^;]*;\s*variable_2[^;]*;\s*"
                     r'index_1 \("([^"]*)"\) ;\s*index_2 \("([^"]*)"\)', lib_text)
    start = lib_text.index(f'cell ("{cell}")')
    t = lib_text.index("cell_rise (busizer_pc_load)", start)
    body = lib_text[t:lib_text.index("values", t)]
    i1 = re.search(r'index_1 \("([^"]*)"\)', body)
    i2 = re.search(r'index_2 \("([^"]*)"\)', body)
    return (nums(i1.group(1) if i1 else tmpl.group(1)), nums(i2.group(1) if i2 else tmpl.group(2)))


def promised_unmet(lib_texts: dict) -> list[str]:
    """Every row of reports/unmet.md at a specified ramp whose point the
    corner's Liberty still tables ([] when the Liberty keeps its promise)."""
    import re
    from busizer.charz.clock import PVT, SPECIFIED_RAMPS
    from busizer.views.liberty_charz import pc_slew_ns
    from busizer.views.unmet import parse
    by_tag = {c.tag: k for k, c in PVT.items()}
    bad = []
    for row in parse((ROOT / "reports" / "unmet.md").read_text()):
        m = re.match(r"function at ([\d.]+) ns ramp, load stage( \+ ([\d.]+) fF per rail)?$", row.what)
        if not m or float(m.group(1)) < SPECIFIED_RAMPS[0] * 1e9 * 0.999:
            continue
        corner = by_tag[row.corner]
        slews, loads = tabled_axes(lib_texts[corner], f"busizer__{row.cell}")
        # the row names the ramp to 3 digits (3.16 ns): 1 % tells the tabled ramps apart
        ramp_tabled = any(abs(s / pc_slew_ns(float(m.group(1)) * 1e-9) - 1) < 0.01 for s in slews)
        # a failing heavier load is left out by cutting that load, or the ramp it failed at
        if ramp_tabled and (not m.group(3) or len(loads) > 1):
            bad.append(f"{row.cell} {row.corner}: {row.what} is unmet but tabled ({slews} x {loads})")
    return bad


def test_the_liberty_tables_no_unmet_point():
    texts = {k: committed(k) for k in CORNERS}
    assert promised_unmet(texts) == []
    # a copy whose cut tables have their template's full axes again is caught
    import re
    table_index = re.compile(r"\n {8,}index_[12] \([^)]*\) ;")     # templates sit at 4 spaces
    uncut = {k: table_index.sub("", t) for k, t in texts.items()}
    if any(table_index.search(t) for t in texts.values()):   # some table is cut: its uncut copy is caught
        assert promised_unmet(uncut) != []


def test_ss_is_slower_than_ff():
    s = table_value(committed("ss"), "busizer__pfal_fa_1", "SUM", "PC", "cell_rise")
    f = table_value(committed("ff"), "busizer__pfal_fa_1", "SUM", "PC", "cell_rise")
    assert s > f


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_every_liberty_with_lef_and_netlist(corner, tmp_path):
    need_tool("sta")
    lib = LIB / f"{liberty_name(corner)}.lib"
    demo = CASES / "pnr" / "bz_demo.v"
    script = tmp_path / "sta.tcl"
    script.write_text(
        f"read_liberty {lib}\n"
        f"read_verilog {demo}\n"
        "link_design bz_demo\n"
        + "".join(f"create_clock -name pc{k} -period 12.649 -waveform "
                  f"{{{k * 3.162:.3f} {k * 3.162 + 6.325:.3f}}} [get_ports PC{k}]\n" for k in range(4))
        + "set_input_delay 0 -clock pc3 [get_ports {din din_n}]\n"
        "report_checks -path_delay max -format full\n"
        "puts \"cells: [llength [get_lib_cells *]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert "Warning" not in out and "Error" not in out, out[-3000:]
    assert "slack" in out and "busizer__pfal_" in out, out[-3000:]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_path_from_hd_cells_into_a_converter(corner, tmp_path, kit):
    """Our Liberty with the kit's sky130_fd_sc_hd Liberty of the same PVT
    corner in one OpenSTA session: a flop and an inverter of the kit drive a
    busizer converter, whose D setup is checked against its power clock."""
    from busizer.charz.clock import pvt
    need_tool("sta")
    hd = kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{pvt(corner).tag}.lib"
    assert hd.exists(), hd
    script = tmp_path / "sta.tcl"
    script.write_text(
        f"read_liberty {hd}\n"
        f"read_liberty {LIB / f'{liberty_name(corner)}.lib'}\n"
        f"read_verilog {CASES / 'sta' / 'hd_to_conv.v'}\n"
        "link_design hd_to_conv\n"
        "create_clock -name clk -period 12.649 [get_ports clk]\n"
        "create_clock -name pc0 -period 12.649 -waveform {6.325 12.649} [get_ports PC0]\n"
        "set_input_delay 0 -clock clk [get_ports d]\n"
        "report_checks -to cv/D -path_delay max -format full\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert "Error" not in out, out[-3000:]
    path = out[out.index("Startpoint"):]
    assert "Startpoint: ff" in path and "Endpoint: cv" in path, path[:2000]
    assert "sky130_fd_sc_hd__inv_1" in path and "busizer__conv_1" in path and "setup time" in path
    assert "slack (MET)" in path, path[:3000]
