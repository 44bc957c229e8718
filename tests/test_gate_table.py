"""The gate table (tests/gate_table.py) is true: every gate names a real
place in the code and real cases, just inside and just outside."""
import ast
import importlib
import re
from pathlib import Path

import pytest

from gate_table import GATES

TESTS = Path(__file__).parent


def _resolve(where: str):
    mod, _, attr = where.partition(":")
    obj = importlib.import_module(mod)
    for part in attr.split("."):
        obj = getattr(obj, part)
    return obj


def _defined(nodeid: str) -> bool:
    """The test function (or Class::method) is defined in its file."""
    fname, _, rest = nodeid.partition("::")
    f = TESTS / Path(fname).name
    if not f.exists():
        return False
    name = re.sub(r"\[.*\]$", "", rest).split("::")[-1]
    tree = ast.parse(f.read_text())
    return any(isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name == name
               for n in ast.walk(tree))


def test_every_gate_has_both_sides():
    assert GATES, "the gate table is empty"
    names = [g.name for g in GATES]
    assert len(names) == len(set(names)), "a gate is listed twice"
    for g in GATES:
        assert g.inside, f"{g.name}: no case just inside"
        assert g.outside, f"{g.name}: no case just outside"


@pytest.mark.parametrize("gate", GATES, ids=lambda g: g.name)
def test_gate_names_real_code_and_cases(gate, request):
    _resolve(gate.where)
    # "tests/test_x.py::test_y[id]" -> "test_x.py::test_y[id]" (an id may hold a '/')
    collected = {Path(f).name + "::" + rest for f, _, rest in
                 (it.nodeid.partition("::") for it in request.session.items)}
    whole_suite = any(c.startswith("test_cli.py::") for c in collected)
    for case in gate.inside + gate.outside:
        assert _defined(case), f"{gate.name}: case {case} is not defined"
        if whole_suite and "[" in case:
            assert case in collected, f"{gate.name}: case {case} is not collected"
