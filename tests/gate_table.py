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


# ---------------------------------------------------------------- DRC and LVS


# ---------------------------------------------------------------- simulation limits, tolerances


# ---------------------------------------------------------------- synthesis, balance, blocks


# ----------------------------------------------------------------
