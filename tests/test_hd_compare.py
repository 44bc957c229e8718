"""Our runs of the kit's static equivalents (comparison data for the datasheets)."""
import pytest

from busizer.hd_compare import hd_area_um2, sequence, simulate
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
    # at activity 1 the output rises in half the operations; each rise draws
    # C.VDD^2 from VPWR, so the 6 fF added cost 0.5 * 6 fF * 1.8^2 = 9.7 fJ per operation
    assert heavy.energy_fj - light.energy_fj == pytest.approx(0.5 * 6 * 1.8 ** 2, rel=0.15)


@pytest.mark.parametrize("cell", ["xor2", "and2", "fa"])
def test_sequences_toggle_at_the_stated_activity(cell):
    from busizer.charz.cellmodel import cell_model
    m = cell_model(f"pfal_{cell}_1")
    y = m.outputs[0]
    for activity, lo, hi in ((1.0, 1.0, 1.0), (0.5, 0.5, 0.5)):
        seq = sequence(f"pfal_{cell}_1", activity)
        outs = [m.function(dict(zip(m.inputs, v)))[y] for v in seq]
        rate = sum(a != b for a, b in zip(outs, outs[1:])) / (len(seq) - 1)
        assert lo <= rate <= hi, (activity, rate)


def test_extracted_layout_costs_more_than_the_bare_netlist():
    """The kit cell's wiring, extracted by our flow, adds capacitance the kit's
    netlist does not have: like for like, the static cell costs more."""
    need_tool("ngspice")
    need_tool("magic")
    kit = simulate("xor2", load_ff=2.0, period_ns=12.65, source="kit", activity=0.5)
    ext = simulate("xor2", load_ff=2.0, period_ns=12.65, source="extracted", activity=0.5)
    assert ext.energy_fj > kit.energy_fj * 1.1, (kit.energy_fj, ext.energy_fj)
    assert ext.delay_avg_ps > kit.delay_avg_ps
