"""The expression parser and its errors."""
import inspect

import pytest

from busizer.cells import PfalCell
from busizer.expr import ExprError, parse, truth_table


@pytest.mark.parametrize("text,want", [
    ("C & (B | !A & !D | A & D)", lambda A, B, C, D: C and (B or (not A and not D) or (A and D))),
    ("A ^ B ^ C", lambda A, B, C: A ^ B ^ C),
    ("MAJ(A,B,C)", lambda A, B, C: (A + B + C) >= 2),
    ("S ? B : A", lambda S, B, A: B if S else A),
    ("MUX(S, A, B)", lambda S, A, B: B if S else A),
    ("A' & ~B | 1 & 0", lambda A, B: (not A) and (not B)),
])
def test_parses_and_evaluates(text, want):
    f = parse(text)
    names = list(inspect.signature(want).parameters)
    for bits, v in truth_table(f, names).items():
        assert v == int(bool(want(*bits))), (text, bits)


@pytest.mark.parametrize("text,pos,fragment", [
    ("", 0, "expected an expression"),
    ("A & (B | C", 10, "unbalanced parenthesis"),
    ("A & B)", 5, "unbalanced parenthesis"),
    ("A $ B", 2, "not '$'"),
    ("A & | B", 4, "a name, 0, 1 or '('"),
    ("S ? A", 5, "':'"),
    ("MAJ(A, B)", 0, "odd number"),
    ("A_N & B", 0, "reserved"),
])
def test_errors_name_position_and_expectation(text, pos, fragment):
    with pytest.raises(ExprError) as e:
        parse(text)
    assert e.value.pos == pos
    assert fragment in str(e.value)
    assert "\n" not in str(e.value)


def test_unknown_variable_in_cell_spec():
    with pytest.raises(ExprError) as e:
        PfalCell("bad", ("A", "B"), (("Y", "A & Q"),), "").functions()
    assert "'Q'" in str(e.value) and "position 4" in str(e.value)
