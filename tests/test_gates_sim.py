"""The simulation limits, just inside and just past, on synthetic waveforms
(no simulator): the characterisation's functional check (charz.measure),
the sign-off benches' levels (signoff.spice) and the static cells'
switching test (charz.static).

Every case sits MARGIN each side of its limit and runs at the ss and ff
supplies (1.60 V, 1.95 V), so that a limit taken from the wrong VDD (1.8 V)
lands on the wrong side."""
from __future__ import annotations

import numpy as np
import pytest

from busizer.charz import measure as ms
from busizer.charz import static as st
from busizer.charz.cellmodel import cell_model
from busizer.charz.measure import Wave, measure
from busizer.signoff import spice
from busizer.signoff.common import CheckResult

VDDS = (1.60, 1.95)
MARGIN = 2e-3                   # volts each side of a limit
R = 1e-9                        # ramp; period 4 R
TE = 2 * R                      # the cell under test starts to evaluate


def _pwl(pts, t):
    """Points (time in ramps after TE, volts) as a waveform on t."""
    return np.interp(t, [TE + a * R for a, _ in pts], [v for _, v in pts])


def _run(model_name: str, vector: dict, rails: dict, vdd: float) -> dict:
    """measure() on one cycle of synthetic output rails (node -> points); every
    other waveform is 0. Returns the result of the one ramp block."""
    m = cell_model(model_name)
    knots = sorted({TE + a * R for pts in rails.values() for a, _ in pts})
    t = np.union1d(np.linspace(0, TE + 5 * R, 1001), knots)
    names = ["v(pc1)", "i(vpc1)", "v(pc2)", "i(vpc2)", "i(vdut)", "v(pc3)", "i(vpc3)"]
    vecs = {"time": t, **{n: np.zeros_like(t) for n in names}}
    nodes = {}
    for x in m.inputs:
        for pin in ((x, x + "_N") if m.dual_rail_in else (x,)):
            nodes[pin] = pin.lower()
            vecs[f"v({pin.lower()})"] = np.zeros_like(t)
    for y in m.outputs:
        for pin in ((y, y + "_N") if m.dual_rail_out else (y,)):
            nodes[pin] = pin.lower()
            vecs[f"v({pin.lower()})"] = _pwl(rails.get(pin, [(0, 0.0), (5, 0.0)]), t)
    # a sense cell's windows start at its driver's phase (measure: te = t_drv)
    cyc = {"vector": vector, "t_in": TE - 2 * R, "t_drv": TE - R if m.clocked else TE,
           "t_eval": TE, "warmup": False}
    plan = {"vdd": vdd, "nodes": nodes, "ammeters": {}, "n_vectors": 0,
            "blocks": [{"ramp": R, "period": 4 * R, "cycles": [cyc]}]}
    (res,) = measure(plan, m, Wave(vecs), None)
    return res


def _up(vdd):
    """A rail that evaluates to 1 and recovers to 0 (ramps of one R)."""
    return [(0, 0.0), (1, vdd), (2, vdd), (3, 0.0), (5, 0.0)]


LOW = [(0, 0.0), (5, 0.0)]


# ---------------------------------------------------------------- PFAL cell (pfal_buf_1, Y = A)
#
# Each case: rails of Y and Y_N for A=1 with one limit probed at `level`
# (the limit +- MARGIN); `outside` is the sign of MARGIN that crosses it and
# `says` what the violation reads.

def _hold_lo(vdd, e):          # 0-rail bump in the first half of hold (not in the swing window)
    lv = ms.HOLD_LO_MAX * vdd + e
    return {"Y": _up(vdd), "Y_N": [(0, 0.0), (1, 0.0), (1.25, lv), (1.4, 0.0), (5, 0.0)]}


def _hold_hi(vdd, e):          # 1-rail dip in the first half of hold
    lv = ms.HOLD_HI_MIN * vdd - e
    return {"Y": [(0, 0.0), (1, vdd), (1.25, lv), (1.4, vdd), (2, vdd), (3, 0.0), (5, 0.0)], "Y_N": LOW}


def _swing_hi(vdd, e):         # 1-rail droop in the second half of hold only
    lv = ms.SWING_MIN * vdd - e
    return {"Y": [(0, 0.0), (1, vdd), (1.5, vdd), (1.75, lv), (2, vdd), (3, 0.0), (5, 0.0)], "Y_N": LOW}


def _swing_both(vdd, e):       # both rails inside their hold limits, their difference not
    lo = ms.HOLD_LO_MAX * vdd - MARGIN
    hi = ms.SWING_MIN * vdd + lo - e
    return {"Y": [(0, 0.0), (1, vdd), (1.5, vdd), (1.6, hi), (1.9, hi), (2, vdd), (3, 0.0), (5, 0.0)],
            "Y_N": [(0, 0.0), (1.5, 0.0), (1.6, lo), (1.9, lo), (2, 0.0), (5, 0.0)]}


def _reset_hi(vdd, e):         # the 1-rail does not recover by the end of the wait
    lv = ms.RESET_MAX * vdd + e
    return {"Y": [(0, 0.0), (1, vdd), (2, vdd), (3, lv), (5, lv)], "Y_N": LOW}


def _reset_lo(vdd, e):         # the 0-rail rises during recovery and stays
    lv = ms.RESET_MAX * vdd + e
    return {"Y": _up(vdd), "Y_N": [(0, 0.0), (2, 0.0), (3, lv), (5, lv)]}


PFAL_CASES = {
    "hold_lo_max": (_hold_lo, "v(y_n) max"),
    "hold_hi_min": (_hold_hi, "v(y) min"),
    "swing_second_half": (_swing_hi, "swing"),
    "swing_both_rails": (_swing_both, "swing"),
    "reset_1rail": (_reset_hi, "reset rails"),
    "reset_0rail": (_reset_lo, "reset rails"),
}
PFAL_IDS = [f"{k}-{v:.2f}" for k in PFAL_CASES for v in VDDS]
PFAL_PARAMS = [(k, v) for k in PFAL_CASES for v in VDDS]


@pytest.mark.parametrize("case,vdd", PFAL_PARAMS, ids=PFAL_IDS)
def test_pfal_limit_inside(case, vdd):
    rails = PFAL_CASES[case][0](vdd, -MARGIN)
    r = _run("pfal_buf_1", {"A": 1}, rails, vdd)
    assert r["violations"] == [] and r["functional"]


@pytest.mark.parametrize("case,vdd", PFAL_PARAMS, ids=PFAL_IDS)
def test_pfal_limit_outside(case, vdd):
    make, says = PFAL_CASES[case]
    r = _run("pfal_buf_1", {"A": 1}, make(vdd, +MARGIN), vdd)
    assert not r["functional"]
    assert len(r["violations"]) == 1 and says in r["violations"][0], r["violations"]


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_pfal_first_half_of_hold_needs_only_a_logic_1(vdd):
    """Below 90 % VDD in the first half of hold but above half VDD: the swing
    limit applies to the second half only."""
    rails = {"Y": [(0, 0.0), (1, vdd), (1.2, 0.6 * vdd), (1.45, vdd), (2, vdd), (3, 0.0), (5, 0.0)],
             "Y_N": LOW}
    assert _run("pfal_buf_1", {"A": 1}, rails, vdd)["violations"] == []


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_pfal_wrong_logic_value_fails(vdd):
    """Clean rails, but for the other value: A=0 wants Y_N high."""
    good = {"Y": LOW, "Y_N": _up(vdd)}
    assert _run("pfal_buf_1", {"A": 0}, good, vdd)["violations"] == []
    r = _run("pfal_buf_1", {"A": 0}, {"Y": _up(vdd), "Y_N": LOW}, vdd)
    v = r["violations"]
    assert not r["functional"] and len(v) == 4, v
    assert "v(y_n) min" in v[0] and "v(y) max" in v[1] and "swing" in v[2]
    assert v[3] == "1 output(s) never settled to 90% of swing"


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_pfal_settles_when_the_differential_rises(vdd):
    """A dead output whose differential still ends MARGIN above where it
    started: settled (it fails the swing, which is the swing limit's business)."""
    r = _run("pfal_buf_1", {"A": 1}, {"Y": [(0, 0.0), (1, MARGIN), (5, MARGIN)], "Y_N": LOW}, vdd)
    assert not any("never settled" in v for v in r["violations"]), r["violations"]
    assert r["settle_ns_max"] is not None


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_pfal_never_settled(vdd):
    """The differential ends MARGIN below where it started."""
    r = _run("pfal_buf_1", {"A": 1}, {"Y": LOW, "Y_N": [(0, 0.0), (1, MARGIN), (5, MARGIN)]}, vdd)
    assert "1 output(s) never settled to 90% of swing" in r["violations"], r["violations"]
    assert r["settle_ns_max"] is None


# ---------------------------------------------------------------- static output (sense_1, Q = A)

def _q_end_of_hold(vdd, want, e):
    """Q right at the end of hold probed at its limit (e > 0: past it)."""
    if want:
        lv = ms.STATIC_HI_MIN * vdd - e
        return [(0, 0.0), (1, vdd), (1.9, vdd), (2, lv), (2.1, vdd), (5, vdd)]
    lv = ms.STATIC_LO_MAX * vdd + e
    return [(0, vdd), (1, 0.0), (1.9, 0.0), (2, lv), (2.1, 0.0), (5, 0.0)]


def _q_end_of_wait(vdd, want, e):
    if want:
        lv = ms.STATIC_HI_MIN * vdd - e
        return [(0, 0.0), (1, vdd), (3, vdd), (3.95, lv), (5, lv)]
    lv = ms.STATIC_LO_MAX * vdd + e
    return [(0, vdd), (1, 0.0), (3, 0.0), (3.95, lv), (5, lv)]


STATIC_CASES = {
    "hold_1": (_q_end_of_hold, 1, "at end of hold, want 1"),
    "hold_0": (_q_end_of_hold, 0, "at end of hold, want 0"),
    "wait_1": (_q_end_of_wait, 1, "at end of reset, want 1"),
    "wait_0": (_q_end_of_wait, 0, "at end of reset, want 0"),
}
STATIC_PARAMS = [(k, v) for k in STATIC_CASES for v in VDDS]
STATIC_IDS = [f"{k}-{v:.2f}" for k in STATIC_CASES for v in VDDS]


@pytest.mark.parametrize("case,vdd", STATIC_PARAMS, ids=STATIC_IDS)
def test_static_output_limit_inside(case, vdd):
    make, want, _ = STATIC_CASES[case]
    r = _run("sense_1", {"A": want}, {"Q": make(vdd, want, -MARGIN)}, vdd)
    assert r["violations"] == [] and r["functional"]


@pytest.mark.parametrize("case,vdd", STATIC_PARAMS, ids=STATIC_IDS)
def test_static_output_limit_outside(case, vdd):
    make, want, says = STATIC_CASES[case]
    r = _run("sense_1", {"A": want}, {"Q": make(vdd, want, +MARGIN)}, vdd)
    assert len(r["violations"]) == 1 and says in r["violations"][0], r["violations"]


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_static_output_settles_past_half_vdd(vdd):
    """Q reaches half VDD + MARGIN only at the end of hold: settled (it still
    fails its level there, which is the level limit's business)."""
    lv = ms.STATIC_SETTLE_FRAC * vdd + MARGIN
    r = _run("sense_1", {"A": 1}, {"Q": [(0, 0.0), (2, lv), (5, lv)]}, vdd)
    assert not any("never settled" in v for v in r["violations"]), r["violations"]
    assert r["settle_ns_max"] is not None


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_static_output_never_settled(vdd):
    lv = ms.STATIC_SETTLE_FRAC * vdd - MARGIN
    r = _run("sense_1", {"A": 1}, {"Q": [(0, 0.0), (2, lv), (5, lv)]}, vdd)
    assert "1 output(s) never settled to 50% of VDD" in r["violations"], r["violations"]
    assert r["settle_ns_max"] is None


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_static_output_wrong_logic_value_fails(vdd):
    """A clean 1 where the input asked for 0: both sampling points fail."""
    r = _run("sense_1", {"A": 0}, {"Q": [(0, 0.0), (1, vdd), (5, vdd)]}, vdd)
    v = r["violations"]
    assert len(v) == 2 and "end of hold, want 0" in v[0] and "end of reset, want 0" in v[1], v


# ---------------------------------------------------------------- sign-off: sim_static's levels

@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_static_bench_levels_inside(vdd):
    meas = {"y_high": spice.STATIC_Y_HIGH_MIN * vdd + MARGIN, "y_low": spice.STATIC_Y_LOW_MAX * vdd - MARGIN}
    assert spice.static_violations(meas, vdd) == []


@pytest.mark.parametrize("which,vdd", [(w, v) for w in ("y_high", "y_low", "missing") for v in VDDS],
                         ids=[f"{w}-{v:.2f}" for w in ("y_high", "y_low", "missing") for v in VDDS])
def test_static_bench_levels_outside(which, vdd):
    meas = {"y_high": spice.STATIC_Y_HIGH_MIN * vdd + MARGIN, "y_low": spice.STATIC_Y_LOW_MAX * vdd - MARGIN}
    if which == "y_high":
        meas["y_high"] = spice.STATIC_Y_HIGH_MIN * vdd - MARGIN
    elif which == "y_low":
        meas["y_low"] = spice.STATIC_Y_LOW_MAX * vdd + MARGIN
    else:
        meas = {}
    bad = spice.static_violations(meas, vdd)
    want = ["y_high", "y_low"] if which == "missing" else [which]
    assert [b.split("=")[0] for b in bad] == want, bad


# ---------------------------------------------------------------- sign-off: check_levels (sim_pfal)

DECK = """* expect o0_hold_0 hi
* expect o0n_hold_0 lo
* expect o0_wait_0 lo
* expect o0n_wait_0 lo
"""


def _levels(tmp_path, vdd, **meas):
    deck = tmp_path / "d.spice"
    deck.write_text(DECK)
    base = {"o0_hold_0": spice.LEVEL_HI_MIN * vdd + MARGIN, "o0n_hold_0": spice.LEVEL_LO_MAX * vdd - MARGIN,
            "o0_wait_0": spice.PFAL_RESET_MAX * vdd - MARGIN, "o0n_wait_0": spice.PFAL_RESET_MAX * vdd - MARGIN}
    base.update(meas)
    res = CheckResult("ngspice", "d", passed=True, details={"meas": {k: v for k, v in base.items() if v is not None}})
    # sim_pfal's call: the corner's VDD, the reset limit of the PFAL bench
    return spice.check_levels(res, deck, vdd, reset_lo_max=spice.PFAL_RESET_MAX)


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_check_levels_inside(tmp_path, vdd):
    assert _levels(tmp_path, vdd) == []


LEVEL_FAULTS = {
    "hold_hi": lambda v: {"o0_hold_0": spice.LEVEL_HI_MIN * v - MARGIN},
    "hold_lo": lambda v: {"o0n_hold_0": spice.LEVEL_LO_MAX * v + MARGIN},
    "wait": lambda v: {"o0n_wait_0": spice.PFAL_RESET_MAX * v + MARGIN},
    "missing": lambda v: {"o0_wait_0": None},
}


@pytest.mark.parametrize("fault,vdd", [(f, v) for f in LEVEL_FAULTS for v in VDDS],
                         ids=[f"{f}-{v:.2f}" for f in LEVEL_FAULTS for v in VDDS])
def test_check_levels_outside(tmp_path, fault, vdd):
    bad = _levels(tmp_path, vdd, **LEVEL_FAULTS[fault](vdd))
    name = next(iter(LEVEL_FAULTS[fault](vdd)))
    assert len(bad) == 1 and bad[0].startswith(name), bad
    if fault == "missing":
        assert bad[0] == f"{name}: no value"


# ---------------------------------------------------------------- static characterisation: switching

def _edge(vdd, rising, end):
    """An output switching 0.2 ns after t_in = 1 ns and ending at `end` volts
    by the end of the window."""
    knots = [0, 1.2e-9, 1.5e-9, 3e-9, 1e-9 + st.SWITCH_WINDOW]
    t = np.union1d(np.linspace(0, 1e-9 + st.SWITCH_WINDOW + 1e-9, 4001), knots)
    start, top = (0.0, vdd) if rising else (vdd, 0.0)
    y = np.interp(t, knots, [start, start, top, top, end])
    return t, y


SWITCH_CASES = {   # (output rising, level at the end of the window (e > 0: past the limit))
    "rise": (True, lambda v, e: v - st.SWITCH_TOL * v - e),
    "fall": (False, lambda v, e: st.SWITCH_TOL * v + e),
}
SWITCH_PARAMS = [(k, v) for k in SWITCH_CASES for v in VDDS]
SWITCH_IDS = [f"{k}-{v:.2f}" for k in SWITCH_CASES for v in VDDS]


@pytest.mark.parametrize("case,vdd", SWITCH_PARAMS, ids=SWITCH_IDS)
def test_static_switch_inside(case, vdd):
    rising, end = SWITCH_CASES[case]
    edges = st.switch_edges(*_edge(vdd, rising, end(vdd, -MARGIN)), 1e-9, vdd, rising)
    assert edges is not None
    t50, first, second = edges
    assert first < t50 < second


@pytest.mark.parametrize("case,vdd", SWITCH_PARAMS, ids=SWITCH_IDS)
def test_static_switch_outside(case, vdd):
    rising, end = SWITCH_CASES[case]
    assert st.switch_edges(*_edge(vdd, rising, end(vdd, +MARGIN)), 1e-9, vdd, rising) is None


@pytest.mark.parametrize("vdd", VDDS, ids=lambda v: f"{v:.2f}")
def test_static_switch_wrong_direction_fails(vdd):
    """The output goes the other way (or stays at the old rail): no switch."""
    t, y = _edge(vdd, False, 0.0)
    assert st.switch_edges(t, y, 1e-9, vdd, True) is None
    assert st.switch_edges(t, np.full_like(t, vdd), 1e-9, vdd, False) is None


@pytest.mark.parametrize("cell,vdd", [(c, v) for c in ("inv_1", "buf_1") for v in VDDS],
                         ids=[f"{c}-{v:.2f}" for c in ("inv_1", "buf_1") for v in VDDS])
def test_static_polarity_inside(cell, vdd):
    """Just on the right side of half VDD with the input high."""
    y = st.POLARITY_FRAC * vdd + (-MARGIN if cell == "inv_1" else MARGIN)
    assert st.polarity_violation(cell, y, vdd) == (cell == "inv_1", [])


@pytest.mark.parametrize("cell,vdd", [(c, v) for c in ("inv_1", "buf_1") for v in VDDS],
                         ids=[f"{c}-{v:.2f}" for c in ("inv_1", "buf_1") for v in VDDS])
def test_static_polarity_outside(cell, vdd):
    """Just on the wrong side: an inverter that does not invert, a buffer that does."""
    y = st.POLARITY_FRAC * vdd + (MARGIN if cell == "inv_1" else -MARGIN)
    inverting, bad = st.polarity_violation(cell, y, vdd)
    assert inverting == (cell != "inv_1") and len(bad) == 1 and cell in bad[0]
