"""not-a-kit-cell check: our cells differ from every equal-width kit cell;
a kit cell (as is, or mirrored) is reported equal."""
import sys

import pytest

from conftest import CASES, need_tool

sys.path.insert(0, str(CASES))
import draw_testcells  # noqa: E402

from busizer.signoff import no_kit_cell  # noqa: E402
from busizer.signoff.common import build_dir  # noqa: E402
from busizer.signoff.kit_ref import kit_cell_gds  # noqa: E402


@pytest.mark.parametrize("top", ["bzt_inv", "bzt_nand2"])
def test_our_cells_are_not_kit_cells(top, kit):
    need_tool("klayout")
    d = build_dir() / "signoff_tests"
    d.mkdir(parents=True, exist_ok=True)
    g = draw_testcells.write(d / "testcells_nokit.gds",
                             [draw_testcells.inverter(), draw_testcells.nand2()])
    r = no_kit_cell(g, top)
    assert r.passed and r.details["compared"] > 0, r.details


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
@pytest.mark.parametrize("mirror", [False, True])
def test_kit_cell_is_detected(cell, mirror, kit):
    need_tool("klayout")
    r = no_kit_cell(kit_cell_gds(cell, mirror=mirror), cell)
    assert not r.passed
    assert cell in [k for k, _ in r.details["equal"]]
