"""The whole library through the sign-off harness, as `make library` ran it
(`busizer check`, record `harness`): every column clean."""
import pytest

from busizer import harness
from busizer.errors import BusizerError
from busizer.layout.cells import LAYOUT_CELLS
from conftest import record


@pytest.fixture(scope="module")
def rows():
    return record("harness")


def test_every_cell_and_the_array_were_checked(rows):
    assert [r["cell"] for r in rows] == list(LAYOUT_CELLS) + ["(abutment array)", harness.RECORD_ROW]


def test_every_cell_is_clean(rows):
    bad = {r["cell"]: r["failures"] for r in rows if not r["passed"]}
    assert bad == {}


def test_every_check_ran(rows):
    cells = [r for r in rows if not r["cell"].startswith("(")]
    assert all(r["magic"] == "0" and r["klayout"] == "0" for r in rows if r["cell"] != harness.RECORD_ROW)
    assert rows[-1]["cell"] == harness.RECORD_ROW and rows[-1]["sim"] == "pass"
    assert all(r["nokit"] == "pass" for r in cells)
    # LVS on every cell that has devices; "n/a" only for tap and fillers
    assert {r["cell"] for r in cells if r["lvs"] == "n/a"} <= {"tap_1", "fill_1", "fill_2", "fill_4"}
    assert all(r["lvs"] == "pass" for r in cells if r["lvs"] != "n/a")
    simulated = [r for r in cells if r["cell"].startswith(("inv", "buf", "pfal_", "conv_", "sense_", "tie"))]
    # a clocked cell may have points the Liberty leaves out ("unmet N", each a
    # row of reports/unmet.md); a cell with nothing to promise is a FAIL
    assert all(r["sim"] == "pass" or r["sim"].startswith("unmet ") for r in simulated), \
        {r["cell"]: r["sim"] for r in simulated}


def test_a_cell_that_works_at_no_specified_ramp_fails():
    """The harness verdict on results where a corner has no working specified ramp."""
    from busizer.charz.clock import RAMPS
    from types import SimpleNamespace as R
    res = [R(ramp_ns=r * 1e9, corner="tt", extra_load_ff=0.0, functional=True, violations=[]) for r in RAMPS]
    res += [R(ramp_ns=r * 1e9, corner="ss", extra_load_ff=0.0, functional=False, violations=["Y low"])
            for r in RAMPS[1:]]
    row = harness.Row("pfal_x_1")
    assert harness.charz_verdict("pfal_x_1", res, row) == "FAIL" and not row.passed
    ok = harness.Row("pfal_x_1")
    assert harness.charz_verdict("pfal_x_1", res[:3], ok) == "pass" and ok.passed


def test_unknown_cell_is_one_clear_error():
    with pytest.raises(BusizerError, match="unknown cell nand9"):
        harness.run(["nand9"])
