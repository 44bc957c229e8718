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
                  "test_unmet.py::test_release_refuses_an_item_not_built")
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
]


# ---------------------------------------------------------------- DRC and LVS


# ---------------------------------------------------------------- simulation limits, tolerances


# ---------------------------------------------------------------- synthesis, balance, blocks


# ----------------------------------------------------------------
