"""Our runs of the kit's static equivalents (comparison data for the datasheets)."""
import pytest

from busizer.hd_compare import hd_area_um2, simulate
from conftest import need_tool


@pytest.mark.parametrize("cell,area", [("sky130_fd_sc_hd__xor2_1", 8.758), ("sky130_fd_sc_hd__mux2_1", 11.261),
                                       ("sky130_fd_sc_hd__maj3_1", 10.010), ("sky130_fd_sc_hd__fa_1", 20.019)])
def test_areas_from_the_kit_lef(cell, area):
    assert hd_area_um2(cell) == pytest.approx(area, abs=1e-3)


def test_load_slows_and_costs():
    """A measured delay and energy, not a number that merely printed: 4x the load
    must cost more time and more energy per operation."""
    need_tool("ngspice")
    light = simulate("xor2", load_ff=2.0)
    heavy = simulate("xor2", load_ff=8.0)
    assert 10 < light.delay_avg_ps < 500 and 0.5 < light.energy_fj < 50
    assert heavy.delay_avg_ps > light.delay_avg_ps * 1.3
    # xor2's output rises twice in the 8-vector walk: each rise draws C.VDD^2
    # from VPWR, so the 6 fF added cost 2 * 6 fF * 1.8^2 / 8 = 4.9 fJ per vector
    assert heavy.energy_fj - light.energy_fj == pytest.approx(2 * 6 * 1.8 ** 2 / 8, rel=0.15)
