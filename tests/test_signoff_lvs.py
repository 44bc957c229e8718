"""Extraction + netgen LVS on hand-drawn cells against hand-written references,
and mutations LVS must catch (contact removed, gate inputs swapped, W changed)."""
import sys

import pytest

from conftest import CASES, need_tool

sys.path.insert(0, str(CASES))
import draw_testcells  # noqa: E402

from busizer.signoff import extract, lvs, magic_drc_extract, mutate  # noqa: E402
from busizer.signoff.common import build_dir  # noqa: E402
from busizer.signoff.lvs import parse_netgen  # noqa: E402


@pytest.fixture(scope="module")
def cells_gds():
    d = build_dir() / "signoff_tests"
    d.mkdir(parents=True, exist_ok=True)
    return draw_testcells.write(d / "testcells_lvs.gds",
                                [draw_testcells.inverter(), draw_testcells.nand2()])


def _lvs(gds, top, ref=None, ref_top=None):
    need_tool("magic")
    need_tool("netgen")
    e = extract(gds, top, pex=False)
    assert e.passed, e.details
    return lvs(e.details["lvs_spice"], top, ref or CASES / f"{top}.cdl", ref_top or top)


@pytest.mark.parametrize("top", ["bzt_inv", "bzt_nand2"])
def test_lvs_clean(cells_gds, top, kit):
    r = _lvs(cells_gds, top)
    assert r.passed, r.report.read_text()
    assert r.details["matched_line"] and r.details["badnets"] == 0


def test_one_magic_process_does_drc_and_extract(cells_gds, kit):
    need_tool("magic")
    d, e = magic_drc_extract(cells_gds, "bzt_nand2")
    assert d.passed and e.passed
    assert e.details["pex_spice"].exists() and e.details["pex_capacitors"] > 0
    assert e.details["pex_resistors"] > 0


def test_lvs_catches_gate_inputs_swapped(cells_gds, kit, tmp_path):
    bad = mutate.swap_labels(cells_gds, "bzt_nand2", "A", "B", tmp_path / "swap.gds")
    r = _lvs(bad, "bzt_nand2")
    assert not r.passed


def test_lvs_catches_removed_gate_contact(cells_gds, kit, tmp_path):
    # the only licon of input A's poly
    bad = mutate.delete_shape(cells_gds, "bzt_nand2", 66, 44, (0.55, 1.2), tmp_path / "nolicon.gds")
    r = _lvs(bad, "bzt_nand2")
    assert not r.passed


def test_lvs_catches_removed_drain_contact(cells_gds, kit, tmp_path):
    # the only licon of the inverter pfet drain (Y): Y loses the pfet
    bad = mutate.delete_shape(cells_gds, "bzt_inv", 66, 44, (0.92, 1.88), tmp_path / "nodrain.gds")
    r = _lvs(bad, "bzt_inv")
    assert not r.passed
    assert r.details["badnets"] + r.details["badelements"] > 0 or r.details["bad_text"]


def test_lvs_catches_width_property(cells_gds, kit, tmp_path):
    ref = tmp_path / "inv_w.cdl"
    ref.write_text((CASES / "bzt_inv.cdl").read_text().replace("w=0.55", "w=0.65"))
    r = _lvs(cells_gds, "bzt_inv", ref, "bzt_inv")
    assert not r.passed
    assert r.details["property_errors"] > 0 or r.details["bad_text"], r.details


def test_parse_netgen_needs_both_line_and_json():
    good_js = [{"name": ["a", "a"], "badnets": [], "badelements": [], "pins": [["A"], ["A"]]}]
    p = parse_netgen("Final result: Circuits match uniquely.\n", good_js)
    assert p["matched_line"] and p["json_ok"] and p["badnets"] == 0
    p = parse_netgen("Final result: Circuits match uniquely.\n",
                     [{"name": ["a", "a"], "badnets": [{"x": 1}], "badelements": []}])
    assert p["badnets"] == 1
    p = parse_netgen("Final result: \nCircuits match uniquely.\n", None)
    assert p["matched_line"] and not p["json_ok"]
