"""The V4 tables against the Hu-Smith paper, the Pedram-Wu laws exhaustively."""
import csv
import itertools

import pytest

from busizer import algebra as al
from busizer.algebra import F, H, L, PHI, T, U, V4, Z
from conftest import CASES

V = [U, L, H, Z]


def load_table(name):
    rows = [r for r in csv.reader(l for l in open(CASES / name) if not l.startswith("#"))]
    cols = [V4(c) for c in rows[0][1:]]
    return {(V4(r[0]), c): V4(v) for r in rows[1:] for c, v in zip(cols, r[1:])}


@pytest.mark.parametrize("name,op", [("hu_smith_table1_connect.csv", al.connect),
                                      ("hu_smith_table2_switch.csv", al.switch)])
def test_v4_tables_match_paper(name, op):
    table = load_table(name)
    assert len(table) == 16
    wrong = [(a, b, table[a, b], op(a, b)) for a, b in itertools.product(V, V) if op(a, b) != table[a, b]]
    assert not wrong


def test_connect_is_commutative_and_associative_on_v4():
    for a, b, c in itertools.product(V, V, V):
        assert al.connect(a, b) == al.connect(b, a)
        assert al.connect(al.connect(a, b), c) == al.connect(a, al.connect(b, c))


def test_pmos_switch_is_switch_of_complement():
    for d in V:
        assert al.switch_p(d, L) == d and al.switch_p(d, H) == Z


# Pedram-Wu laws, Eqs. (17)-(21); signals c in {0, 1, Phi}, switches in {T, F}
SIG = [0, 1, PHI]
SWS = [T, F]


def test_serial_transmission_law():  # (17)
    for c, a1, a2 in itertools.product(SIG, SWS, SWS):
        assert al.transmit(al.transmit(c, a1), a2) == al.transmit(c, a1 & a2)


def test_parallel_transmission_law():  # (18)
    for c, a1, a2 in itertools.product(SIG, SWS, SWS):
        assert al.union(al.transmit(c, a1), al.transmit(c, a2)) == al.transmit(c, a1 | a2)


def test_commutation_law():  # (19)
    for c1, c2, a1, a2 in itertools.product(SIG, SIG, SWS, SWS):
        assert al.union(al.transmit(c1, a1), al.transmit(c2, a2)) == \
            al.union(al.transmit(c2, a2), al.transmit(c1, a1))


def test_associative_law():  # (20)
    for c1, c2, c3, a1, a2, a3 in itertools.product(SIG, SIG, SIG, SWS, SWS, SWS):
        x, y, z = al.transmit(c1, a1), al.transmit(c2, a2), al.transmit(c3, a3)
        assert al.union(al.union(x, y), z) == al.union(x, al.union(y, z))


def test_distributive_law():  # (21)
    for c1, c2, a1, a2, a3 in itertools.product(SIG, SIG, SWS, SWS, SWS):
        left = al.transmit(al.union(al.transmit(c1, a1), al.transmit(c2, a2)), a3)
        right = al.union(al.transmit(c1, a1 & a3), al.transmit(c2, a2 & a3))
        assert left == right


def test_union_with_phi():  # text after (15): 1 # Phi = 1, 0 # Phi = 0
    assert al.union(1, PHI) == H and al.union(0, PHI) == L


def test_conflicting_union_is_u():
    assert al.union(al.transmit(0, T), al.transmit(1, T)) == U


def test_switching_algebra_tables():  # (1)-(3)
    assert ~T == F and ~F == T
    assert [a & b for a, b in itertools.product(SWS, SWS)] == [T, F, F, F]
    assert [a | b for a, b in itertools.product(SWS, SWS)] == [T, T, T, F]


def test_threshold_comparisons():  # (7)-(13)
    for x in (0, 1):
        assert al.high_threshold(x) == (T if x else F)
        assert al.low_threshold(x) == (F if x else T)
        assert al.low_threshold(al.complement(x)) == al.high_threshold(x) == ~al.low_threshold(x)  # (9)
        assert al.high_threshold(al.complement(x)) == al.low_threshold(x) == ~al.high_threshold(x)  # (10)
        for y in (0, 1):
            assert al.high_threshold(al.minimum(x, y)) == al.high_threshold(x) & al.high_threshold(y)  # (11)
            assert al.high_threshold(al.maximum(x, y)) == al.high_threshold(x) | al.high_threshold(y)  # (12)
    with pytest.raises(ValueError):
        al.high_threshold(0.5)


def test_inverter_at_switch_level():  # (16): !x = 1 * x0.5 # 0 * 0.5x
    for x in (0, 1):
        assert al.union(al.transmit(1, al.low_threshold(x)), al.transmit(0, al.high_threshold(x))) == \
            al.signal(al.complement(x))


def test_mux_form_is_exclusive():  # (48): 0.5x_N . 0.5x = F, so no conflict on any vector
    for x, a, b in itertools.product((0, 1), (0, 1), (0, 1)):
        out = al.union(al.transmit(a, al.high_threshold(1 - x)), al.transmit(b, al.high_threshold(x)))
        assert out == al.signal(b if x else a)
