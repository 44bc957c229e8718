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
         limit="merged block: no error in either deck; one route moved to 135 nm from its neighbour fails",
         inside=("test_pnr.py::test_merged_block_drc_clean[bz_demo]",),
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
]


# ---------------------------------------------------------------- simulation limits, tolerances


# ---------------------------------------------------------------- synthesis, balance, blocks


# ----------------------------------------------------------------
