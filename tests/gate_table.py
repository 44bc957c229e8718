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

GATES += [
    Gate("records: a record loads only from the inputs that made it",
         where="busizer.records:differs",
         limit="sources, tool versions, kit files and test inputs all equal",
         inside=(
             "test_records.py::test_record_from_the_same_inputs_loads",
             "test_records.py::test_record_loads_in_another_process_and_checkout",
         ),
         outside=(
             "test_records.py::test_record_from_other_sources_is_refused",
             "test_records.py::test_record_from_another_tool_version_is_refused",
             "test_records.py::test_record_from_another_kit_is_refused",
             "test_records.py::test_record_from_other_test_inputs_is_refused",
             "test_records.py::test_record_without_its_inputs_is_refused",
         )),
    Gate("determinism: ngspice threads per run",
         where="busizer.signoff.spice:SPICEINIT",
         limit="1 thread (set num_threads=1), read back from /proc of the running ngspice",
         inside=(
             "test_determinism.py::test_ngspice_runs_one_thread",
             "test_determinism.py::test_kit_devices_in_run_ngspice_run_one_thread",
         ),
         outside=(
             "test_determinism.py::test_ngspice_without_num_threads_runs_two",
         )),
    Gate("determinism: places that start ngspice other than the helper",
         where="busizer.signoff.spice:ngspice_batch",
         limit="0 in src/, benchmarks/, tests/",
         inside=(
             "test_determinism.py::test_only_the_helper_starts_ngspice",
             "test_determinism.py::test_helper_calls_and_tool_checks_are_not_starts",
         ),
         outside=(
             "test_determinism.py::test_a_direct_ngspice_start_is_found[subprocess]",
             "test_determinism.py::test_a_direct_ngspice_start_is_found[run_tool]",
             "test_determinism.py::test_a_direct_ngspice_start_is_found[argv]",
             "test_determinism.py::test_a_direct_ngspice_start_is_found[shell]",
         )),
    Gate("determinism: tie-cell Y level",
         where="busizer.harness:tie_level_ok",
         limit="|Y - rail| <= TIE_TOL (0.01) x VDD, tiehi and tielo, both sides of the rail",
         inside=(
             "test_determinism.py::test_tie_level[1.8-hi-below-in]",
             "test_determinism.py::test_tie_level[1.8-hi-above-in]",
             "test_determinism.py::test_tie_level[1.8-lo-above-in]",
             "test_determinism.py::test_tie_level[1.8-lo-below-in]",
             "test_determinism.py::test_tie_level[1.6-hi-below-in]",
             "test_determinism.py::test_tie_level[1.6-hi-above-in]",
             "test_determinism.py::test_tie_level[1.6-lo-above-in]",
             "test_determinism.py::test_tie_level[1.6-lo-below-in]",
             "test_determinism.py::test_tie_bench[0.9pct-under-in]",
         ),
         outside=(
             "test_determinism.py::test_tie_level[1.8-hi-below-out]",
             "test_determinism.py::test_tie_level[1.8-hi-above-out]",
             "test_determinism.py::test_tie_level[1.8-lo-above-out]",
             "test_determinism.py::test_tie_level[1.8-lo-below-out]",
             "test_determinism.py::test_tie_level[1.6-hi-below-out]",
             "test_determinism.py::test_tie_level[1.6-hi-above-out]",
             "test_determinism.py::test_tie_level[1.6-lo-above-out]",
             "test_determinism.py::test_tie_level[1.6-lo-below-out]",
             "test_determinism.py::test_tie_level_without_a_value_fails",
             "test_determinism.py::test_tie_bench[1.1pct-under-out]",
         )),
]


# ---------------------------------------------------------------- unmet list, release, views
GATES += [
    Gate("unmet: energy target per cell (tt, 10 ns)", "busizer.views.unmet:ENERGY_TARGETS_FJ",
         "energy per cycle <= target; just above is a row",
         inside=("test_unmet.py::test_energy_target_met_exactly_is_no_row",),
         outside=tuple(f"test_unmet.py::test_energy_target_just_above_is_a_row[{c}]"
                       for c in ("pfal_buf_1", "pfal_fa_1", "pfal_xor2_1"))),
    Gate("unmet: below the static hd cell", "busizer.views.unmet:static_rows",
         "PFAL energy < the extracted hd cell's at activity 0.5; equal or above is a row",
         inside=("test_unmet.py::test_static_row_just_below_the_hd_cell_is_no_row",),
         outside=("test_unmet.py::test_static_row_at_or_above_the_hd_cell_is_a_row[equal]",
                  "test_unmet.py::test_static_row_at_or_above_the_hd_cell_is_a_row[just_above]")),
    Gate("unmet: two-input cells 2x below the static hd cell", "busizer.views.unmet:FLOOR_FACTOR",
         "PFAL energy <= 1/2 of the extracted hd cell's at activity 0.5; above (or unmeasured) is a row",
         inside=("test_unmet.py::test_floor_row_exactly_twice_below_the_hd_cell_is_no_row",),
         outside=("test_unmet.py::test_floor_row_less_than_twice_below_is_a_row[just_above]",
                  "test_unmet.py::test_floor_row_less_than_twice_below_is_a_row[1.9x]",
                  "test_unmet.py::test_floor_row_without_a_measurement_is_a_row",
                  "test_unmet.py::test_floor_row_without_a_static_reference_is_a_row")),
    Gate("unmet: committed list covers every measured row", "busizer.views.unmet:check_covered",
         "every measured (what, cell, corner) is a row of the committed reports/unmet.md",
         inside=("test_unmet.py::test_check_covered_passes_a_committed_figure",),
         outside=tuple(f"test_unmet.py::test_check_covered_fails_a_new_figure[{k}]" for k in ("cell", "corner", "what"))
         + ("test_unmet.py::test_a_failing_point_with_no_committed_row_fails_the_build",)),
    Gate("release: refused unless list empty, views equal, files there, product built",
         "busizer.views.release:release",
         "0 rows in the rendered list, 0 view differences, 0 missing files, 0 product items not built",
         inside=("test_unmet.py::test_release_packs_the_views_once_the_list_is_empty",),
         outside=("test_unmet.py::test_release_refuses_on_one_row",
                  "test_unmet.py::test_release_refuses_on_a_view_difference",
                  "test_unmet.py::test_release_refuses_an_item_not_built",
                  "test_unmet.py::test_release_refuses_a_missing_packed_file")
         + tuple(f"test_unmet.py::test_release_refuses_on_a_missing_file[{f}]"
                 for f in ("cdl/busizer.cdl", "gds/busizer_cells.gds", "views/reports/unmet.md"))),
    Gate("unmet: product item built or a row", "busizer.views.product:rows",
         "an item with 0 missing pieces of evidence makes no row; one missing cell, view, record row or "
         "Liberty corner makes its row",
         inside=("test_unmet.py::test_what_is_built_makes_no_row_and_the_rest_does",),
         outside=("test_unmet.py::test_a_removed_item_reappears_as_a_row",)),
    Gate("unmet: block antenna violations", "busizer.views.product:judge",
         "antenna_violations == 0 in the block's record; a violation, no count or a stale record is a row",
         inside=("test_unmet.py::test_block_antenna_count_zero_is_no_row",),
         outside=tuple(f"test_unmet.py::test_block_antenna_violation_or_no_count_is_a_row[{k}]"
                       for k in ("one", "null", "missing", "stale"))),
    Gate("unmet: product record conditions", "busizer.views.product:judge",
         "'== v', '<= v', '>= v', 'number', 'has v', 'file' as product.json writes them",
         inside=tuple(f"test_unmet.py::test_record_condition_just_inside_holds[{k}]"
                      for k in ("eq0", "le90", "le0.5", "ge65", "true", "number", "has", "file")),
         outside=tuple(f"test_unmet.py::test_record_condition_just_outside_fails[{k}]"
                       for k in ("eq0-one", "eq0-bool", "eq0-null", "le90-above", "le0.5-above", "ge65-64",
                                 "ge65-below", "true-one", "true-false", "number-text", "number-bool",
                                 "has-not", "file-missing"))),
    Gate("unmet: energy falls at every slower ramp (tt, load stage)", "busizer.views.unmet:ramp_rows",
         "E(1 ns) > E(3.16 ns) > E(10 ns), strictly; equal at two neighbouring ramps or rising is a row",
         inside=("test_unmet.py::test_energy_falling_by_the_least_step_is_no_row",),
         outside=tuple(f"test_unmet.py::test_energy_equal_or_rising_at_a_slower_ramp_is_a_row[{k}]"
                       for k in ("equal-1-3.16", "equal-3.16-10", "rising-1-3.16", "rising-3.16-10"))
         + ("test_unmet.py::test_energy_not_falling_with_slower_ramps_is_a_row",)),
    Gate("unmet: shippable (something to promise at every corner)", "busizer.views.unmet:check_shippable",
         ">= 1 specified ramp working with the load stage alone at every corner, and every static cell "
         "working; else the build fails",
         inside=("test_unmet.py::test_one_specified_ramp_at_every_corner_is_shippable",),
         outside=("test_unmet.py::test_a_cell_with_nothing_to_promise_is_not_shippable",)
         + tuple(f"test_unmet.py::test_no_specified_ramp_at_one_corner_is_not_shippable[{c}-{w}]"
                 for c in ("tt", "ss", "ff") for w in ("nothing", "only-1ns", "only-loaded", "1ns-and-loaded"))
         + tuple(f"test_unmet.py::test_a_failing_static_cell_is_not_shippable[{c}]" for c in ("tt", "ss", "ff"))),
    Gate("unmet: sizing chosen point better than the start", "busizer.views.unmet:sizing_rows",
         "(fails, objective_fJ) of the chosen point < the start's, strictly; equal or above is a row",
         inside=tuple(f"test_unmet.py::test_sizing_chosen_point_better_than_the_start_is_no_row[{k}]"
                      for k in ("fewer-fails", "fewer-fails-unmeasured-start", "same-fails-objective-just-below")),
         outside=tuple(f"test_unmet.py::test_sizing_chosen_point_not_better_is_a_row[{k}]"
                       for k in ("start+chosen", "same-key", "same-fails-objective-just-above",
                                 "more-fails-less-energy"))),
]


# ---------------------------------------------------------------- DRC and LVS
# Rules as both decks check them (Magic drc(full) "met1.1"/"met1.2", KLayout
# sky130A_mr.drc "m1.1"/"m1.2"); the generator draws with busizer.rules.

GATES += [
    Gate("drc-met1-width", where="busizer.rules:R", limit="m1.1 = 140 nm: 135 nm fails, 140 nm passes",
         inside=("test_gates_drc.py::test_cell_edits_at_rule_pass[magic]",
                 "test_gates_drc.py::test_cell_edits_at_rule_pass[klayout]"),
         outside=("test_gates_drc.py::test_cell_one_step_under_rule_fails[magic-m1.1]",
                  "test_gates_drc.py::test_cell_one_step_under_rule_fails[klayout-m1.1]")),
    Gate("drc-met1-spacing", where="busizer.rules:R", limit="m1.2 = 140 nm: 135 nm fails, 140 nm passes",
         inside=("test_gates_drc.py::test_cell_edits_at_rule_pass[magic]",
                 "test_gates_drc.py::test_cell_edits_at_rule_pass[klayout]"),
         outside=("test_gates_drc.py::test_cell_one_step_under_rule_fails[magic-m1.2]",
                  "test_gates_drc.py::test_cell_one_step_under_rule_fails[klayout-m1.2]")),
    Gate("drc-abutment", where="busizer.layout.arrays:abutment_array",
         limit="cells abut edge to edge: one placed 5 nm off (gap one side, overlap the other) fails",
         inside=("test_gates_drc.py::test_abutment_array_passes[magic]",
                 "test_gates_drc.py::test_abutment_array_passes[klayout]"),
         outside=("test_gates_drc.py::test_abutment_array_cell_shifted_one_step_fails[magic]",
                  "test_gates_drc.py::test_abutment_array_cell_shifted_one_step_fails[klayout]")),
    Gate("drc-block-merged", where="busizer.pnr.flow:run_block",
         limit="merged block: no error in either deck; one route moved to 140 nm (m1.2) from its neighbour "
               "passes, to 135 nm fails",
         inside=("test_gates_drc.py::test_block_with_a_route_moved_to_the_rule_passes[magic]",
                 "test_gates_drc.py::test_block_with_a_route_moved_to_the_rule_passes[klayout]",
                 "test_pnr.py::test_merged_block_drc_clean[bz_demo]"),
         outside=("test_gates_drc.py::test_block_with_a_route_moved_fails[magic]",
                  "test_gates_drc.py::test_block_with_a_route_moved_fails[klayout]")),
    Gate("lvs-mos-w-tolerance", where="busizer.signoff.lvs:netgen_setup",
         limit="kit netgen setup: MOSFET W within 1 % of the mean of layout and reference",
         inside=("test_gates_lvs.py::test_mos_property_tolerance[w-wider-inside]",
                 "test_gates_lvs.py::test_mos_property_tolerance[w-narrower-inside]"),
         outside=("test_gates_lvs.py::test_mos_property_tolerance[w-wider-outside]",
                  "test_gates_lvs.py::test_mos_property_tolerance[w-narrower-outside]")),
    Gate("lvs-mos-l-tolerance", where="busizer.signoff.lvs:netgen_setup",
         limit="kit netgen setup: MOSFET L within 1 % of the mean of layout and reference",
         inside=("test_gates_lvs.py::test_mos_property_tolerance[l-wider-inside]",
                 "test_gates_lvs.py::test_mos_property_tolerance[l-narrower-inside]"),
         outside=("test_gates_lvs.py::test_mos_property_tolerance[l-wider-outside]",
                  "test_gates_lvs.py::test_mos_property_tolerance[l-narrower-outside]")),
    Gate("lvs-pin-list", where="busizer.signoff.lvs:port_differences",
         limit="the same port names on both sides (netgen's pin matching, and by name for unused ports)",
         inside=("test_gates_lvs.py::test_reference_matches",),
         outside=("test_gates_lvs.py::test_pin_list_fault_fails[missing-VPWR]",
                  "test_gates_lvs.py::test_pin_list_fault_fails[missing-A]",
                  "test_gates_lvs.py::test_pin_list_fault_fails[extra]",
                  "test_gates_lvs.py::test_pin_list_fault_fails[renamed]")),
    Gate("lvs-bad-text", where="busizer.signoff.lvs:BAD_TEXT",
         limit="any BAD_TEXT line fails the run, whatever line claims a match",
         inside=("test_gates_lvs.py::test_clean_report_passes_the_parser",
                 "test_gates_lvs.py::test_reference_matches"),
         outside=tuple(f"test_gates_lvs.py::test_bad_text_fails[{t}]" for t in (
             "Property errors were found", "Netlists do not match", "failed pin matching",
             "Final result: Top level cell failed pin matching", "have no pins", "contains no devices"))
         + ("test_gates_lvs.py::test_real_fault_fails[swapped-nets]",
            "test_gates_lvs.py::test_real_fault_fails[extra-device]",
            "test_gates_lvs.py::test_real_fault_fails[parallel-device]",
            "test_gates_lvs.py::test_real_fault_fails[extra-port]")),
    Gate("no-kit-cell: equal kit cells", where="busizer.signoff.no_kit_cell:no_kit_cell",
         limit="0 kit cells of equal width with identical diff, poly, li1, met1 (4 orientations); 1 fails",
         inside=("test_signoff_nokit.py::test_our_cells_are_not_kit_cells[bzt_inv]",
                 "test_signoff_nokit.py::test_our_cells_are_not_kit_cells[bzt_nand2]"),
         outside=tuple(f"test_signoff_nokit.py::test_kit_cell_is_detected[{m}-sky130_fd_sc_hd__{c}_1]"
                       for m in ("False", "True") for c in ("inv", "nand2"))),
]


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
    Gate("sim: PFAL output settled", "busizer.charz.measure:measure",
         "the differential output rises above its value at the start of evaluate (its settling "
         "time, taken at SETTLE_FRAC of the hold swing, is a figure, not a limit)",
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
                 for i in ("cap_up", "cap_down", "cap_short", "energy_pj"))
         # a sign flip is always past 1 % of the larger number (numbers_agree's
         # own sign test never decides alone): the same gate, another kind of fault
         + tuple(_GT + f"test_compare_sign_flip_fails[{i}]" for i in ("tiny", "exponent", "last_digit", "large"))),
    Gate("views: compare_text last printed digit", "busizer.views.consistency:compare_text",
         "one unit of the finer last printed digit; none in a Liberty",
         tuple(_GT + f"test_compare_last_digit_rounding_passes[{i}]" for i in ("down", "up", "zero_sign", "near_zero")),
         tuple(_GT + f"test_compare_past_last_digit_fails[{i}]" for i in ("two_units", "liberty_short", "near_zero"))
         + (_GT + "test_liberty_gets_no_last_digit_allowance",)),
]


# ---------------------------------------------------------------- synthesis, balance, blocks

GATES += [
    Gate("block: detailed-route violations", "busizer.pnr.reports:route_violations",
         "0 (drt_drc.rpt entries and the router's last count, the larger)",
         inside=("test_gates_block.py::test_route_violations_none", "test_gates_block.py::test_block_verdict_all_gates_inside_passes"),
         outside=("test_gates_block.py::test_route_violations_one[both]", "test_gates_block.py::test_route_violations_one[report]",
                  "test_gates_block.py::test_route_violations_one[log]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[drt-1]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[drt-none]")),
    Gate("block: unrouted nets", "busizer.pnr.flow:parse_openroad_output", "0 signal nets without a wire",
         inside=("test_gates_block.py::test_unrouted_nets_none",),
         outside=("test_gates_block.py::test_unrouted_nets_one", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[unrouted-1]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[unrouted-none]")),
    Gate("block: merge errors", "busizer.pnr.flow:merge_gds", "0 empty or orphan cells in the merged GDS",
         inside=("test_gates_block.py::test_merge_errors_none", "test_gates_block.py::test_merge_every_cell_drawn_passes"),
         outside=("test_gates_block.py::test_merge_errors_found[empty]", "test_gates_block.py::test_merge_errors_found[orphan]",
                  "test_gates_block.py::test_merge_errors_found[no-summary]", "test_gates_block.py::test_merge_a_cell_missing_from_the_gds_fails",
                  "test_gates_block.py::test_block_verdict_one_gate_outside_fails[merge-1]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[merge-none]")),
    Gate("block: Magic DRC on the merged block", "busizer.pnr.flow:checked_count",
         "0 `drc listall why` errors from a finished run",
         inside=("test_gates_block.py::test_block_drc_count[magic-0]",),
         outside=("test_gates_block.py::test_block_drc_count[magic-1]", "test_gates_block.py::test_block_drc_count[magic-unfinished]",
                  "test_gates_block.py::test_block_verdict_one_gate_outside_fails[magic-1]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[magic-none]")),
    Gate("block: KLayout DRC on the merged block", "busizer.pnr.flow:checked_count",
         "0 report-database items from a run that wrote its report",
         inside=("test_gates_block.py::test_block_drc_count[klayout-0]",),
         outside=("test_gates_block.py::test_block_drc_count[klayout-1]", "test_gates_block.py::test_block_drc_count[klayout-no-report]",
                  "test_gates_block.py::test_block_verdict_one_gate_outside_fails[klayout-1]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[klayout-none]")),
    Gate("block: LVS of the merged block", "busizer.pnr.flow:BlockResult.failures",
         "netgen matches the extracted block to the routed netlist",
         inside=("test_gates_block.py::test_block_lvs_netlist_mismatch[same]",),
         outside=("test_gates_block.py::test_block_lvs_netlist_mismatch[rewired]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[lvs]")),
    Gate("block: routed netlist equals the input", "busizer.pnr.flow:netlist_problems",
         "0 logical connections changed (taps, fillers, power pins aside)",
         inside=("test_gates_block.py::test_routed_netlist_same_connections_passes",),
         outside=("test_gates_block.py::test_routed_netlist_one_pin_moved_fails", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[netlist-1]")),
    Gate("block: LEF problems", "busizer.pnr.flow:BlockResult.failures", "0 LEF-vs-GDS problems",
         inside=("test_gates_block.py::test_block_verdict_all_gates_inside_passes",),
         outside=("test_gates_block.py::test_block_verdict_one_gate_outside_fails[lef-1]",)),
    Gate("block: tap pitch", "busizer.template:TAP_MAX_PITCH",
         "every point of a cell within TAP_MAX_PITCH / 2 of a tap centre (a gap of TAP_MAX_PITCH between taps)",
         inside=("test_gates_block.py::test_tap_gap_at_or_under_the_pitch_passes[under]",
                 "test_gates_block.py::test_tap_gap_at_or_under_the_pitch_passes[at]",
                 "test_gates_block.py::test_tap_row_end[at]"),
         outside=("test_gates_block.py::test_tap_gap_over_the_pitch_fails", "test_gates_block.py::test_tap_row_end[over]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[taps-1]")),
    Gate("block: antenna violations counted", "busizer.pnr.reports:antenna_violations",
         "0 violating nets (record antenna_violations; above 0 is a row of the unmet list, no count fails)",
         inside=("test_gates_block.py::test_antenna_real_report_none",
                 "test_gates_block.py::test_antenna_report_no_violation[empty]", "test_gates_block.py::test_antenna_report_no_violation[verbose-clean]"),
         outside=("test_gates_block.py::test_antenna_real_report_one_net",
                  "test_gates_block.py::test_antenna_report_one_violating_net[report+log]",
                  "test_gates_block.py::test_antenna_report_one_violating_net[verbose]",
                  "test_gates_block.py::test_antenna_report_one_violating_net[log]", "test_gates_block.py::test_block_verdict_one_gate_outside_fails[antenna-none]")),
    Gate("balance: fan-out", "busizer.synth.balance:FANOUT_MAX", "at most FANOUT_MAX (4) input pairs per output",
         inside=("test_gates_synth.py::test_fanout_at_the_limit_passes", "test_gates_synth.py::test_fanout_of_a_dual_rail_input_port_at_the_limit_passes"),
         outside=("test_gates_synth.py::test_fanout_one_over_the_limit_fails",
                  "test_gates_synth.py::test_fanout_of_a_dual_rail_input_port_over_the_limit_fails",
                  "test_synth.py::test_checker_catches_fanout_over_the_limit")),
    Gate("balance: cells, pins and drivers", "busizer.synth.check:check_module",
         "pipeline cells only, every pin known and connected, every net driven once, no PC net driven",
         inside=("test_gates_synth.py::test_the_valid_netlists_pass",),
         outside=("test_gates_synth.py::test_checker_rejects[port-no-direction]", "test_gates_synth.py::test_checker_rejects[static-cell]", "test_gates_synth.py::test_checker_rejects[unknown-cell]", "test_gates_synth.py::test_checker_rejects[unknown-pin]", "test_gates_synth.py::test_checker_rejects[unconnected-pin]", "test_gates_synth.py::test_checker_rejects[doubly-driven]", "test_gates_synth.py::test_checker_rejects[driven-input-port]", "test_gates_synth.py::test_checker_rejects[driven-pc]", "test_gates_synth.py::test_checker_rejects[undriven-input]")),
    Gate("balance: dual-rail pairs", "busizer.synth.check:check_module",
         "every input pair reads the two rails of one signal (a cell's pair, a port pair or a tie pair)",
         inside=("test_gates_synth.py::test_the_valid_netlists_pass",),
         outside=("test_gates_synth.py::test_checker_rejects[port-pair-mismatch]", "test_gates_synth.py::test_checker_rejects[port-and-cell]", "test_gates_synth.py::test_checker_rejects[rails-of-two-signals]", "test_synth.py::test_checker_catches_rails_of_two_signals")),
    Gate("balance: conv inputs", "busizer.synth.check:check_module", "conv reads a static input port, on PC0",
         inside=("test_gates_synth.py::test_the_valid_netlists_pass",),
         outside=("test_gates_synth.py::test_checker_rejects[conv-undriven]", "test_gates_synth.py::test_checker_rejects[conv-non-static]", "test_gates_synth.py::test_checker_rejects[conv-dual-rail-port]", "test_gates_synth.py::test_checker_rejects[conv-wrong-phase]", "test_synth.py::test_checker_catches_a_swapped_phase[bz_cv_a_0]")),
    Gate("balance: stages and phases", "busizer.synth.check:check_module",
         "a gate's inputs from one stage, stage k on PC(k mod 4), no loop, no constants-only gate",
         inside=("test_gates_synth.py::test_the_valid_netlists_pass", "test_synth.py::test_checker_passes_the_synthesized_netlists"),
         outside=("test_gates_synth.py::test_checker_rejects[buffer-removed]", "test_gates_synth.py::test_checker_rejects[wrong-phase]", "test_gates_synth.py::test_checker_rejects[loop]", "test_gates_synth.py::test_checker_rejects[constants-only]", "test_synth.py::test_checker_catches_a_removed_buffer[bz_b0]",
                  "test_synth.py::test_checker_catches_a_removed_buffer[bz_b10]",
                  "test_synth.py::test_checker_catches_a_removed_buffer[bz_b83]",
                  "test_synth.py::test_checker_catches_a_deleted_buffer",
                  "test_synth.py::test_checker_catches_a_swapped_phase[bz_g3]",
                  "test_synth.py::test_checker_catches_a_swapped_phase[bz_b40]")),
    Gate("balance: outputs", "busizer.synth.check:check_module",
         "every output driven, from a sense latch or one cell's rail pair, all on the last stage",
         inside=("test_gates_synth.py::test_the_valid_netlists_pass",),
         outside=("test_gates_synth.py::test_checker_rejects[undriven-output]", "test_gates_synth.py::test_checker_rejects[undriven-dual-output]", "test_gates_synth.py::test_checker_rejects[output-pair-mismatched]", "test_gates_synth.py::test_checker_rejects[output-not-from-sense]", "test_gates_synth.py::test_checker_rejects[sense-to-wire]", "test_gates_synth.py::test_checker_rejects[sense-not-last-stage]", "test_gates_synth.py::test_checker_rejects[dual-output-not-last-stage]", "test_gates_synth.py::test_dual_output_pair_of_two_cells_is_rejected")),
]


# ----------------------------------------------------------------


# ---------------------------------------------------------------- bench coverage and energy (issue 18)

GATES += [
    Gate("charz: the bench sequence holds every ordered pair of input vectors", "busizer.charz.bench:sequence",
         "n*n cycles, every (previous, current) vector pair once, read cyclically",
         inside=("test_charz_coverage.py::test_sequence_holds_every_ordered_pair[pfal_fa_1]",
                 "test_charz_coverage.py::test_sequence_holds_every_ordered_pair[pfal_xor2_1]",
                 "test_charz_coverage.py::test_sequence_holds_every_ordered_pair[pfal_buf_1]"),
         outside=("test_charz_coverage.py::test_a_sequence_short_of_one_pair_is_caught[pfal_fa_1]",
                  "test_charz_coverage.py::test_a_sequence_short_of_one_pair_is_caught[pfal_xor2_1]",
                  "test_charz_coverage.py::test_a_sequence_short_of_one_pair_is_caught[pfal_buf_1]")),
    Gate("charz: the transition an audit found failing (fa 100 -> 000, tt, 3.16 ns)",
         "busizer.charz.measure:HOLD_HI_MIN",
         "the 1-rail >= HOLD_HI_MIN * VDD through hold, in both contexts",
         inside=("test_charz_coverage.py::test_the_same_vectors_without_the_pair_pass[0]",
                 "test_charz_coverage.py::test_the_same_vectors_without_the_pair_pass[1]"),
         outside=("test_charz_coverage.py::test_planted_fa_transition_is_caught",)),
    Gate("Liberty: a dissipation below zero is never tabled", "busizer.views.liberty_charz:_energy",
         "energy_fj >= 0",
         inside=("test_liberty_energy.py::test_a_dissipation_at_or_above_zero_is_tabled[0.0]",
                 "test_liberty_energy.py::test_a_dissipation_at_or_above_zero_is_tabled[1e-09]"),
         outside=("test_liberty_energy.py::test_a_dissipation_below_zero_is_refused[-1e-09]",
                  "test_liberty_energy.py::test_a_dissipation_below_zero_is_refused[-0.4]")),
    Gate("Liberty: the sense latch's energy per change of Q", "busizer.views.liberty_charz:sense_toggle_fj",
         "a change of Q in the sequence, energy per change >= 0",
         inside=("test_liberty_energy.py::test_sense_energy_per_toggle",),
         outside=("test_liberty_energy.py::test_sense_energy_per_toggle",)),
    Gate("views: no negative energy in lib/, datasheets/, reports/", "busizer.views.liberty_charz:_energy",
         "every energy printed >= 0",
         inside=("test_liberty_energy.py::test_no_negative_energy_in_lib_datasheets_or_reports",),
         outside=("test_liberty_energy.py::test_the_scan_finds_a_negative_energy",)),
    Gate("additivity: the cells' Liberty dissipation against a mixed block's total", "busizer.charz.additivity:ADDITIVITY_TOL",
         "within 5 % of the block total, either side",
         inside=("test_additivity.py::test_within_gate[above-inside]", "test_additivity.py::test_within_gate[below-inside]"),
         outside=("test_additivity.py::test_within_gate[above-outside]",
                  "test_additivity.py::test_within_gate[below-outside]")),
    Gate("additivity: energy conservation of the block's bookkeeping", "busizer.charz.additivity:CONSERVATION_TOL",
         "cells' dissipation + terminal capacitors = block total within 1e-9 (the same saved currents)",
         inside=("test_additivity.py::test_energy_conservation[3.16ns]", "test_additivity.py::test_energy_conservation[10ns]"),
         outside=("test_additivity.py::test_conservation_catches_a_forgotten_pin",)),
]

GATES += [
    Gate("sizing: the committed run optimised the cell's dissipation", "busizer.views.unmet:on_dissipation",
         "every point's objective equal to its dissipation at tt 3.16 ns, at least one point measured",
         inside=("test_unmet.py::test_a_sizing_run_on_the_dissipation_is_no_row",),
         outside=("test_unmet.py::test_a_sizing_run_on_another_objective_is_a_row[below]",
                  "test_unmet.py::test_a_sizing_run_on_another_objective_is_a_row[above]",
                  "test_unmet.py::test_a_sizing_run_on_another_objective_is_a_row[unmeasured]")),
]

_C = "test_constraints.py::"
GATES += [
    Gate("setup/hold: the tabled edges pass every vector, the first failing shift fails one",
         "busizer.charz.constraints:violations",
         "every vector of the bench's sequence within measure's limits at the tabled edge; one fails at the "
         "search's first failing shift",
         inside=tuple(_C + f"test_tabled_setup_and_hold_pass_and_first_failing_shift_fails[{c}-{r}]"
                      for c, r in (("pfal_buf_1", "3.16ns"), ("pfal_xor2_1", "3.16ns"), ("conv_1", "3.16ns"),
                                   ("pfal_fa_1", "10ns"))),
         outside=tuple(_C + f"test_tabled_setup_and_hold_pass_and_first_failing_shift_fails[{c}-{r}]"
                       for c, r in (("pfal_buf_1", "3.16ns"), ("pfal_xor2_1", "3.16ns"), ("conv_1", "3.16ns"),
                                    ("pfal_fa_1", "10ns"))) + (_C + "test_fa_at_316_fails_with_the_library_edges_as_recorded",)),
    Gate("setup/hold: the record is fresh", "busizer.charz.constraints_record:constraint",
         "the extraction stamps of the cell and pfal_buf_1, the search's source and the limits as recorded",
         inside=(_C + "test_record_from_the_same_netlists_loads", _C + "test_record_covers_every_clocked_cell_and_is_fresh"),
         outside=tuple(_C + f"test_record_from_another_netlist_or_search_is_refused[{k}]"
                       for k in ("cell_extraction", "buf_extraction", "constraints_py", "limits"))
                 + (_C + "test_missing_entry_is_refused",)),
    Gate("setup/hold: the margin and the search's resolution", "busizer.charz.constraints_record:check_entry",
         "margin = one fine step + 2 % of the ramp; passing and failing shifts one fine step apart; "
         "value = the edge at the passing shift + the margin",
         inside=(_C + "test_entry_at_the_margin_rule_and_one_fine_step_is_accepted",),
         outside=(_C + "test_entry_with_another_margin_is_refused[below]",
                  _C + "test_entry_with_another_margin_is_refused[above]",
                  _C + "test_entry_wider_than_one_fine_step_is_refused",
                  _C + "test_entry_whose_value_is_not_its_shift_plus_margin_is_refused[setup]",
                  _C + "test_entry_whose_value_is_not_its_shift_plus_margin_is_refused[hold]")),
    Gate("setup/hold: the functional limits of a search step", "busizer.charz.measure:HOLD_LO_MAX",
         "the library's limits at +-1 mV",
         inside=(_C + "test_limits_just_inside_pass",),
         outside=tuple(_C + f"test_limits_just_outside_fail[{c}]"
                       for c in ("hold_hi", "hold_lo", "swing", "reset_hi", "reset_lo"))),
]

# ---------------------------------------------------------------- the characterisation record

_R = "test_charz_record.py::"
GATES += [
    Gate("characterisation record: an entry is used only when made with the same inputs",
         "busizer.charz.record:stale",
         "drawing, the driver's drawing, extraction sources, Magic, bench sources, models, ngspice and "
         "options all equal to what this checkout, PATH and kit would use",
         inside=(_R + "test_an_entry_made_with_the_same_inputs_is_fresh", _R + "test_make_library_found_the_record_fresh"),
         outside=tuple(_R + f"test_each_part_that_differs_is_named[{k}]"
                       for k in ("drawing", "driver_drawing", "extraction", "magic", "bench", "models",
                                 "ngspice", "options"))
         + (_R + "test_an_entry_made_from_another_drawing_is_stale_with_one_line",
            _R + "test_a_record_that_says_nothing_of_what_made_it_is_stale",
            _R + "test_the_check_refuses_a_missing_cell_and_a_stale_entry")),
    Gate("characterisation record: every point, context and vector pair, with numbers",
         "busizer.charz.record:validate",
         "every corner; every ramp at tt, the specified ones elsewhere; +10 fF where the load stage works; "
         "both contexts; every ordered pair of vectors; every figure a finite number",
         inside=(_R + "test_a_copy_of_the_record_reads_back",
                 _R + "test_every_point_context_and_vector_pair_is_in_the_record[pfal_xor2_1]"),
         outside=(_R + "test_a_missing_cell_is_one_line",)
         + tuple(_R + f"test_a_missing_corner_is_one_line[{k}]" for k in ("tt", "ss", "ff"))
         + (_R + "test_a_truncated_file_is_one_line", _R + "test_a_delay_that_is_not_a_number_is_one_line",
            _R + "test_a_missing_point_is_one_line", _R + "test_a_sequence_one_pair_short_is_one_line",
            _R + "test_one_context_missing_is_one_line")
         + tuple(_R + f"test_a_value_that_is_not_a_number_is_one_line[{k}]" for k in ("text", "null", "nan", "bool"))),
    Gate("busizer check: the function at tt and ss is the record's", "busizer.spotcheck:compare_clocked",
         "the check's verdict at the fastest specified ramp, load stage, equal to the record's at each corner",
         inside=(_R + "test_function_and_arc_that_agree_pass", _R + "test_a_failure_the_record_has_is_no_difference"),
         outside=tuple(_R + f"test_a_failure_the_record_does_not_have_fails_alone[{k}]" for k in ("tt", "ss"))
         + tuple(_R + f"test_a_pass_where_the_record_fails_fails_alone[{k}]" for k in ("tt", "ss"))
         + (_R + "test_a_missing_check_run_fails", "test_damage.py::test_mux2_with_select_and_data_swapped_fails",
            "test_damage.py::test_xor3_with_an_inner_node_cut_fails")),
    Gate("busizer check: one arc per clocked cell within 10 % of the record", "busizer.spotcheck:RESIM_TOL",
         "|check - record| <= 10 % of the record's figure, at the first point the tt Liberty tables",
         inside=tuple(_R + f"test_an_arc_just_inside_the_tolerance_passes[{i}]" for i in ("minus9.99", "plus9.99"))
         + (_R + "test_the_arc_moves_to_the_first_ramp_the_record_tables",
            _R + "test_the_arc_stays_at_the_fastest_ramp_when_a_slower_one_fails"),
         outside=tuple(_R + f"test_an_arc_just_past_the_tolerance_fails[{i}]"
                       for i in ("minus10.01", "plus10.01", "doubled", "halved"))
         + (_R + "test_a_doubled_table_value_at_the_arc_point_is_caught",
            _R + "test_a_cell_the_record_has_no_arc_point_for_fails")),
    Gate("busizer check: the static cells' arc and function", "busizer.spotcheck:compare_static",
         "|check - record| <= 10 % at the middle of the slew x load table; the same verdict",
         inside=tuple(_R + f"test_a_static_arc_just_inside_the_tolerance_passes[{i}]"
                      for i in ("minus9.99", "equal", "plus9.99")),
         outside=tuple(_R + f"test_a_static_arc_just_past_the_tolerance_fails[{i}]" for i in ("minus10.01", "plus10.01"))
         + tuple(_R + f"test_a_static_function_verdict_other_than_the_records_fails[{i}]"
                 for i in ("check-fails", "check-passes"))),
]

_U = "test_unmet.py::"
GATES += [
    Gate("unmet: CI time on a fresh clone on two cores", "busizer.views.unmet:CI_BUDGET_S",
         "the last measured run: 2 cores, exit 0, <= 1800 s",
         inside=tuple(_U + f"test_ci_time_within_the_budget_is_no_row[{i}]" for i in ("at", "under", "fast"))
         + (_U + "test_only_the_last_ci_run_counts[over_then_under]",),
         outside=(_U + "test_ci_time_past_the_budget_is_a_row", _U + "test_no_ci_measurement_is_a_row",
                  _U + "test_only_the_last_ci_run_counts[under_then_over]",
                  _U + "test_a_garbled_ci_time_is_one_line")
         + tuple(_U + f"test_a_failed_ci_run_or_one_on_other_cores_is_a_row[{i}]" for i in ("failed", "more_cores"))),
    Gate("unmet: the record's figures against a finer run", "busizer.views.unmet:CONVERGENCE_LIMIT",
         "|finer - record| <= 1 % of the record's figure, on a table made from the committed record",
         inside=tuple(_U + f"test_a_record_within_1_percent_of_the_finer_run_is_no_row[{i}]"
                      for i in ("plus1", "minus1", "under")),
         outside=tuple(_U + f"test_a_figure_past_1_percent_of_the_finer_run_is_a_row[{i}]" for i in ("plus", "minus"))
         + (_U + "test_a_convergence_table_of_another_record_is_a_row", _U + "test_no_convergence_table_is_a_row")
         + tuple(_U + f"test_a_garbled_convergence_table_is_one_line[{i}]" for i in ("change", "corner", "head"))),
]

GATES += [
    Gate("make characterise: what made the record is the same before and after the run", "busizer.charz.library_run:run",
         "record.made_with of every cell equal at the start and the end of the run, else nothing is written",
         inside=(_R + "test_characterise_writes_what_it_measured",),
         outside=(_R + "test_characterise_writes_nothing_when_a_source_changes_during_the_run",)),
]
