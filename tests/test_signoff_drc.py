"""Sign-off DRC: clean hand-drawn cells pass both decks; a spacing cut below
its rule fails both decks; the harness never passes a run that did not happen."""
import sys
from pathlib import Path

import pytest

from conftest import CASES, need_tool

sys.path.insert(0, str(CASES))
import draw_testcells  # noqa: E402

from busizer.signoff import klayout_drc, magic_drc, mutate  # noqa: E402
from busizer.signoff.common import build_dir  # noqa: E402
from busizer.signoff.kit_ref import kit_cell_gds  # noqa: E402
from busizer.signoff.magic import parse_magic_output  # noqa: E402


@pytest.fixture(scope="module")
def cells_gds():
    d = build_dir() / "signoff_tests"
    d.mkdir(parents=True, exist_ok=True)
    return draw_testcells.write(d / "testcells.gds",
                                [draw_testcells.inverter(), draw_testcells.nand2()])


@pytest.fixture(scope="module")
def met1_spacing_gds(cells_gds):
    # Y route (met1) of bzt_nand2 moved up 0.36 um: 0.09 um from the VPWR rail (met1.2: 0.14)
    return mutate.move_shape(cells_gds, "bzt_nand2", 68, 20, (1.35, 1.0), 0, 0.36,
                             cells_gds.parent / "nand2_met1_spacing.gds", all_hits=True)


@pytest.mark.parametrize("top", ["bzt_inv", "bzt_nand2"])
def test_magic_drc_clean(cells_gds, top, kit):
    need_tool("magic")
    r = magic_drc(cells_gds, top)
    assert r.details["complete"], r.details
    assert r.passed and r.count == 0, r.details["rules"]
    assert r.report.exists()


@pytest.mark.parametrize("top", ["bzt_inv", "bzt_nand2"])
def test_klayout_drc_clean(cells_gds, top, kit):
    need_tool("klayout")
    r = klayout_drc(cells_gds, top)
    assert r.passed and r.count == 0, (r.details["counts"], r.details["errors"])


def test_magic_drc_catches_met1_spacing(met1_spacing_gds, kit):
    need_tool("magic")
    r = magic_drc(met1_spacing_gds, "bzt_nand2")
    assert not r.passed and r.count > 0
    assert any("met1.2" in why for why in r.details["rules"]), r.details["rules"]


def test_klayout_drc_catches_met1_spacing(met1_spacing_gds, kit):
    need_tool("klayout")
    r = klayout_drc(met1_spacing_gds, "bzt_nand2")
    assert not r.passed
    assert r.details["counts"].get("mr:m1.2", 0) >= 1, r.details["counts"]


def test_klayout_pin_deck_catches_pin_without_drawing(cells_gds, kit, tmp_path):
    """The pin/label deck is really run: a met1 pin shape with no met1 drawing fails."""
    need_tool("klayout")
    out = mutate.delete_shape(cells_gds, "bzt_nand2", 68, 20, (1.35, 1.0), tmp_path / "pin.gds")
    r = klayout_drc(out, "bzt_nand2")
    assert not r.passed
    assert any(k.startswith("pin:") for k in r.details["counts"]), r.details["counts"]


def test_klayout_drc_unknown_top_is_failure(cells_gds, kit):
    need_tool("klayout")
    r = klayout_drc(cells_gds, "no_such_cell")
    assert not r.passed and r.details["errors"]


def test_magic_drc_unknown_top_is_failure(cells_gds, kit):
    need_tool("magic")
    r = magic_drc(cells_gds, "no_such_cell")
    assert not r.passed and not r.details["complete"]


def test_kit_cell_klayout_clean(kit):
    """Known-good comparison point: a kit cell passes the KLayout decks."""
    need_tool("klayout")
    g = kit_cell_gds("sky130_fd_sc_hd__nand2_1")
    r = klayout_drc(g, "sky130_fd_sc_hd__nand2_1")
    assert r.passed, r.details["counts"]


def test_kit_cell_magic_only_tap_rules(kit):
    """A kit cell alone has no taps (they live in tap cells): Magic reports only
    the well-tap / latch-up rules, nothing else."""
    need_tool("magic")
    g = kit_cell_gds("sky130_fd_sc_hd__nand2_1")
    r = magic_drc(g, "sky130_fd_sc_hd__nand2_1")
    assert r.details["complete"]
    assert r.details["rules"], "expected tap rules on an untapped cell"
    assert all(("LU." in w) or ("nwell.4" in w) for w in r.details["rules"]), r.details["rules"]


def test_parse_magic_output_counts_boxes():
    txt = ("junk\nBZ_SCALE\t0.005\nBZ_DRC_RULE\t2\tMetal1 spacing < 0.14um (met1.2)\n"
           "BZ_DRC_RULE\t1\tLi spacing (li.3)\nBZ_DRC_TOTAL\t3\n")
    p = parse_magic_output(txt)
    assert p["total"] == 3 and p["rules"]["Li spacing (li.3)"] == 1
    assert not p["done"]  # no BZ_DONE: the run counts as incomplete
