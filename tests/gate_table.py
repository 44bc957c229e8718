"""Every gate in the code -- a threshold, tolerance, count or pitch that
decides pass or fail -- with the test cases just inside and just outside its
limit, on each side that matters and for each kind of fault.

`where` names the module attribute (a limit constant or the function that
applies it) so that a renamed or removed gate breaks this table; `inside`
and `outside` name test node ids ("file.py::test" or
"file.py::test[param]") that must exist and run. `test_gate_table.py`
checks all three. A case "just inside" must pass the gate; every case
"just outside" must be rejected by it (the test asserts the rejection).

Build the cases from synthetic or damaged inputs, never from the library's
current numbers.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Gate:
    name: str                  # what the gate judges, in words
    where: str                 # "busizer.module:attribute" that holds or applies the limit
    limit: str                 # the limit as the code applies it
    inside: tuple[str, ...]    # cases just inside: must pass
    outside: tuple[str, ...]   # cases just outside, each side and kind: must be rejected


GATES: list[Gate] = []

# ---------------------------------------------------------------- records, determinism


# ---------------------------------------------------------------- unmet list, release, views


# ---------------------------------------------------------------- DRC and LVS


# ---------------------------------------------------------------- simulation limits, tolerances

def _sim(test: str, *ids: str) -> tuple[str, ...]:
    """Node ids of one parametrised case at both test supplies (1.60 V, 1.95 V)."""
    return tuple(f"{test}[{i}-{v}]" if i else f"{test}[{v}]" for i in ids for v in ("1.60", "1.95"))


_GS, _GT = "test_gates_sim.py::", "test_gates_tolerance.py::"
GATES += [
    Gate("sim: PFAL 0-rail in hold", "busizer.charz.measure:HOLD_LO_MAX", "max over hold <= 0.1 VDD",
         _sim(_GS + "test_pfal_limit_inside", "hold_lo_max"),
         _sim(_GS + "test_pfal_limit_outside", "hold_lo_max")),
    Gate("sim: PFAL 1-rail in hold", "busizer.charz.measure:HOLD_HI_MIN", "min over hold >= 0.5 VDD",
         _sim(_GS + "test_pfal_limit_inside", "hold_hi_min"),
         _sim(_GS + "test_pfal_limit_outside", "hold_hi_min")),
    Gate("sim: PFAL swing in the second half of hold", "busizer.charz.measure:SWING_MIN",
         "min(1-rail - 0-rail) over the second half of hold >= 0.9 VDD",
         _sim(_GS + "test_pfal_limit_inside", "swing_second_half", "swing_both_rails")
         + _sim(_GS + "test_pfal_first_half_of_hold_needs_only_a_logic_1", ""),
         _sim(_GS + "test_pfal_limit_outside", "swing_second_half", "swing_both_rails")),
    Gate("sim: PFAL reset", "busizer.charz.measure:RESET_MAX", "both rails at the end of the wait <= 0.5 VDD",
         _sim(_GS + "test_pfal_limit_inside", "reset_1rail", "reset_0rail"),
         _sim(_GS + "test_pfal_limit_outside", "reset_1rail", "reset_0rail")),
    Gate("sim: PFAL logic value", "busizer.charz.measure:measure", "the rail the function names is the 1-rail",
         _sim(_GS + "test_pfal_limit_inside", "hold_lo_max"),
         _sim(_GS + "test_pfal_wrong_logic_value_fails", "")),
    Gate("sim: PFAL output settled", "busizer.charz.measure:SETTLE_FRAC",
         "the differential rises past 90 % of its hold swing within evaluate + hold",
         _sim(_GS + "test_pfal_settles_when_the_differential_rises", "")
         + _sim(_GS + "test_pfal_limit_inside", "hold_hi_min"),
         _sim(_GS + "test_pfal_never_settled", "") + _sim(_GS + "test_pfal_wrong_logic_value_fails", "")),
    Gate("sim: static output 1", "busizer.charz.measure:STATIC_HI_MIN",
         ">= 0.9 VDD at the end of hold and of the wait",
         _sim(_GS + "test_static_output_limit_inside", "hold_1", "wait_1"),
         _sim(_GS + "test_static_output_limit_outside", "hold_1", "wait_1")),
    Gate("sim: static output 0", "busizer.charz.measure:STATIC_LO_MAX",
         "<= 0.1 VDD at the end of hold and of the wait",
         _sim(_GS + "test_static_output_limit_inside", "hold_0", "wait_0"),
         _sim(_GS + "test_static_output_limit_outside", "hold_0", "wait_0")
         + _sim(_GS + "test_static_output_wrong_logic_value_fails", "")),
    Gate("sim: static output settled", "busizer.charz.measure:STATIC_SETTLE_FRAC",
         "crosses 0.5 VDD within evaluate + hold",
         _sim(_GS + "test_static_output_settles_past_half_vdd", ""),
         _sim(_GS + "test_static_output_never_settled", "")),
    Gate("sim: sign-off static Y high", "busizer.signoff.spice:STATIC_Y_HIGH_MIN", "y_high >= 0.95 VDD",
         _sim(_GS + "test_static_bench_levels_inside", ""),
         _sim(_GS + "test_static_bench_levels_outside", "y_high", "missing")),
    Gate("sim: sign-off static Y low", "busizer.signoff.spice:STATIC_Y_LOW_MAX", "y_low <= 0.05 VDD",
         _sim(_GS + "test_static_bench_levels_inside", ""),
         _sim(_GS + "test_static_bench_levels_outside", "y_low", "missing")),
    Gate("sim: sign-off PFAL 1 mid-hold", "busizer.signoff.spice:LEVEL_HI_MIN", "hi >= 0.9 VDD",
         _sim(_GS + "test_check_levels_inside", ""),
         _sim(_GS + "test_check_levels_outside", "hold_hi", "missing")),
    Gate("sim: sign-off PFAL 0 mid-hold", "busizer.signoff.spice:LEVEL_LO_MAX", "lo <= 0.1 VDD",
         _sim(_GS + "test_check_levels_inside", ""),
         _sim(_GS + "test_check_levels_outside", "hold_lo")),
    Gate("sim: sign-off PFAL reset", "busizer.signoff.spice:PFAL_RESET_MAX", "rails at the end of the wait <= 0.5 VDD",
         _sim(_GS + "test_check_levels_inside", ""),
         _sim(_GS + "test_check_levels_outside", "wait")),
    Gate("sim: static characterisation switches", "busizer.charz.static:SWITCH_TOL",
         "20/50/80 % crossed, output within 0.1 VDD of its rail 4.5 ns after the input edge",
         _sim(_GS + "test_static_switch_inside", "rise", "fall"),
         _sim(_GS + "test_static_switch_outside", "rise", "fall")
         + _sim(_GS + "test_static_switch_wrong_direction_fails", "")),
    Gate("sim: static characterisation polarity", "busizer.charz.static:POLARITY_FRAC",
         "input high: an inverter's output < 0.5 VDD, a buffer's not",
         _sim(_GS + "test_static_polarity_inside", "inv_1", "buf_1"),
         _sim(_GS + "test_static_polarity_outside", "inv_1", "buf_1")),
    Gate("views: re-simulation tolerance", "busizer.views.consistency:RESIM_TOL",
         "|fresh - table| <= 10 % of the table",
         tuple(_GT + f"test_resim_inside[{i}]" for i in ("plus9", "minus9", "equal")),
         tuple(_GT + f"test_resim_outside[{i}]" for i in ("plus11", "minus11", "doubled", "halved", "sign"))),
    Gate("views: compare_text relative tolerance", "busizer.views.consistency:REL_TOL",
         "|a - b| <= 1 % of the larger (no absolute tolerance)",
         tuple(_GT + f"test_compare_within_one_percent[{i}]" for i in ("up", "down"))
         + tuple(_GT + f"test_compare_small_value_within_1_percent_passes[{i}]" for i in ("cap", "energy_pj")),
         tuple(_GT + f"test_compare_past_one_percent[{i}]" for i in ("up", "down"))
         + tuple(_GT + f"test_compare_small_value_changed_2_percent_fails[{i}]"
                 for i in ("cap_up", "cap_down", "cap_short", "energy_pj"))),
    Gate("views: compare_text sign", "busizer.views.consistency:numbers_agree",
         "a nonzero number keeps its sign",
         tuple(_GT + f"test_compare_last_digit_rounding_passes[{i}]" for i in ("zero_sign", "near_zero")),
         tuple(_GT + f"test_compare_sign_flip_fails[{i}]" for i in ("tiny", "exponent", "last_digit", "large"))),
    Gate("views: compare_text last printed digit", "busizer.views.consistency:compare_text",
         "one unit of the finer last printed digit; none in a Liberty",
         tuple(_GT + f"test_compare_last_digit_rounding_passes[{i}]" for i in ("down", "up")),
         tuple(_GT + f"test_compare_past_last_digit_fails[{i}]" for i in ("two_units", "liberty_short", "near_zero"))
         + (_GT + "test_liberty_gets_no_last_digit_allowance",)),
]


# ---------------------------------------------------------------- synthesis, balance, blocks


# ----------------------------------------------------------------
