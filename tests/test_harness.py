"""The whole library through the sign-off harness: every column clean."""
import pytest

from busizer import harness
from busizer.errors import BusizerError
from conftest import need_tool


@pytest.fixture(scope="module")
def rows():
    for t in ("magic", "netgen", "klayout", "ngspice"):
        need_tool(t)
    return harness.run()


def test_every_cell_is_clean(rows):
    bad = {r.cell: r.failures for r in rows if not r.passed}
    assert bad == {}


def test_every_check_ran(rows):
    cells = [r for r in rows if not r.cell.startswith("(")]
    assert all(r.magic == "0" and r.klayout == "0" for r in rows)
    assert all(r.nokit == "pass" for r in cells)
    # LVS on every cell that has devices; "n/a" only for tap and fillers
    assert {r.cell for r in cells if r.lvs == "n/a"} <= {"tap_1", "fill_1", "fill_2", "fill_4"}
    assert all(r.lvs == "pass" for r in cells if r.lvs != "n/a")
    assert all(r.sim == "pass" for r in cells
               if r.cell.startswith(("inv", "buf", "pfal_")) or r.cell in ("conv_1", "sense_1", "tiehi_1", "tielo_1"))


def test_unknown_cell_is_one_clear_error():
    with pytest.raises(BusizerError, match="unknown cell nand9"):
        harness.run(["nand9"])
