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


# ---------------------------------------------------------------- synthesis, balance, blocks


# ----------------------------------------------------------------
