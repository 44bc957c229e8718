"""The committed views (lib/, datasheets/) against the ones regenerated from
source, one arc per cell re-simulated, damaged copies caught, and OpenSTA
reading every Liberty with a netlist."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from conftest import CASES, library_charz, need_tool

from busizer.charz.clock import CORNERS
from busizer.charz.static import STATIC_CHARZ_CELLS
from busizer.views.consistency import (RESIM_TOL, check_committed, compare_text, damage_liberty,
                                       resim, table_value)
from busizer.views.liberty_charz import liberty_name

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
CHARZ_CELLS = ["pfal_buf_1", "pfal_and2_1", "pfal_or2_1", "pfal_xor2_1", "pfal_mux2_1", "pfal_ao21_1", "pfal_maj3_1",
               "pfal_xor3_1", "pfal_fa_1", "pfal_buf_2", "conv_1", "sense_1"]


def committed(corner: str) -> str:
    return (LIB / f"{liberty_name(corner)}.lib").read_text()


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    from conftest import KIT
    from busizer.views.release import render
    if not KIT.is_dir():
        pytest.fail(f"process kit {KIT} not found: set PDK_ROOT and PDK")
    library_charz()
    out = tmp_path_factory.mktemp("regen")
    return render(out, CORNERS)


def test_committed_lef_liberty_verilog_equal_regenerated(regenerated):
    files = {k: v for k, v in regenerated.items() if k == "lef" or k.startswith("lib_") or k == "verilog"}
    assert len(files) == 2 + len(CORNERS)
    assert check_committed(ROOT, files) == []


def test_committed_datasheets_and_report_equal_regenerated(regenerated):
    out = Path(regenerated["report"]).parents[1]
    probs = compare_text((ROOT / "reports" / "characterisation.md").read_text(),
                         Path(regenerated["report"]).read_text(), "characterisation.md")
    sheets = sorted((out / "datasheets").glob("*.md"))
    assert len(sheets) >= 20
    for p in sheets:
        c = ROOT / "datasheets" / p.name
        assert c.exists(), f"{p.name} not committed"
        probs += compare_text(c.read_text(), p.read_text(), p.name)
        for png in ("layout", "wave"):
            if f"{png}.png" in p.read_text():
                assert (ROOT / "datasheets" / f"{p.stem}.{png}.png").exists()
    assert probs == []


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


@pytest.mark.parametrize("cell", CHARZ_CELLS + list(STATIC_CHARZ_CELLS))
def test_one_arc_resimulates_within_10_percent(cell, kit):
    need_tool("magic")
    need_tool("ngspice")
    table, fresh, arc = resim(cell, committed("tt"))
    assert abs(table - fresh) <= RESIM_TOL * abs(table), f"{cell} {arc}: table {table}, fresh {fresh}"
    if cell == "pfal_xor2_1":
        # the halved copy would not pass this check either
        bad = table_value(damage_liberty(committed("tt"), "busizer__pfal_xor2_1", "Y"),
                          "busizer__pfal_xor2_1", "Y", "PC", "cell_rise")
        assert abs(bad - fresh) > RESIM_TOL * abs(bad)


def test_every_liberty_parses_with_clock_pc_and_tables():
    from liberty.parser import parse_liberty
    for k in CORNERS:
        lib = parse_liberty(committed(k))
        cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
        assert "busizer__pfal_fa_1" in cells and "busizer__pfal_nand2_1" in cells
        fa = cells["busizer__pfal_fa_1"]
        pins = {str(p.args[0]).strip('"'): p for p in fa.get_groups("pin")}
        assert str(pins["PC"]["clock"]) == "true"
        e = pins["PC"].get_groups("internal_power")[0].get_group("rise_power").get_array("values")
        assert all(0 < x < 0.2 for x in e[0])          # pJ per cycle
        kinds = {str(t["timing_type"]) for t in pins["A"].get_groups("timing")}
        assert kinds == {"setup_rising", "hold_rising"}
        arc = pins["SUM"].get_groups("timing")[0]
        assert str(arc["timing_type"]) == "rising_edge"
        rise = arc.get_group("cell_rise").get_array("values")
        assert (rise > 0).all()
        # the heavier load column is there unless the cell failed with it at
        # this corner (pfal_fa at ss: see reports/characterisation.md)
        assert rise.shape == ((2, 2) if k != "ss" else (2, 1)), rise.shape
        if rise.shape[1] == 2:
            assert (rise[:, 1] > rise[:, 0]).all()      # more load, later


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
