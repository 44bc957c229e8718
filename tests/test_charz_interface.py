"""conv and sense, extracted, under the four-phase clock, checked against
their docstrings in interface_cells.py: conv's rails follow the static D in
hold; sense's static Q takes A in hold and keeps it through reset."""
import pytest

from conftest import library_results, need_tool

from busizer.charz import RAMPS, characterise


@pytest.mark.parametrize("cell", ["conv_1", "sense_1"])
def test_interface_cell_functional_tt(cell, kit):
    need_tool("magic")
    need_tool("ngspice")
    res = library_results(cell, "tt")
    assert len(res) == len(RAMPS)
    assert all(r.functional for r in res), {r.ramp_ns: r.violations for r in res}
    for r in res:
        assert r.n_vectors == 2


def test_sense_with_rails_swapped_fails(kit):
    need_tool("magic")
    need_tool("ngspice")
    res = characterise("sense_1", "tt", (RAMPS[1],), swap=("A", "A_N"), tag="swapped", log=None)
    assert not res[0].functional
