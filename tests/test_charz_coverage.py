"""The bench's coverage (issue 18): every ordered pair of input vectors in
the sequence every clocked cell walks, in every context; a transition the
sequence leaves out is one the bench cannot see, and the fa transition an
audit found failing is caught when the bench applies it."""
import itertools

import pytest

from busizer.charz import available_cells, cell_model, characterise
from busizer.charz.bench import contexts_of, de_bruijn, ordered_pairs, random_share, sequence
from busizer.charz.clock import SPECIFIED_RAMPS
from conftest import need_tool

CLOCKED = available_cells()


def missing_pairs(m, seq) -> set:
    """Ordered pairs of m's vectors that the cyclic sequence never applies."""
    vecs = [tuple(v.values()) for v in m.vectors()]
    return set(itertools.product(vecs, repeat=2)) - ordered_pairs(seq)


@pytest.mark.parametrize("k", [2, 3, 4, 8])
def test_de_bruijn_holds_every_pair_once(k):
    s = de_bruijn(k, 2)
    assert len(s) == k * k
    assert sorted((s[i - 1], s[i]) for i in range(len(s))) == sorted(itertools.product(range(k), repeat=2))


@pytest.mark.parametrize("cell", CLOCKED)
def test_sequence_holds_every_ordered_pair(cell):
    """buf 4 cycles, two-input cells 16, three-input cells (mux2, ao21,
    maj3, xor3, fa) 64; every context walks the same sequence."""
    m = cell_model(cell)
    seq = sequence(m)
    n = len(m.vectors())
    assert len(seq) == n * n
    assert not missing_pairs(m, seq)
    assert contexts_of(m) == (("1", "2") if m.kind == "pfal" else ("1",))
    # with every pair once, each output toggles in the share of cycles
    # uniform random data gives it
    for y in m.outputs:
        o = [m.function(v)[y] for v in seq]
        share = sum(o[c - 1] != o[c] for c in range(len(o))) / len(o)
        assert share == pytest.approx(random_share(m, y), abs=1e-12)


@pytest.mark.parametrize("cell", ["pfal_buf_1", "pfal_xor2_1", "pfal_fa_1"])
def test_a_sequence_short_of_one_pair_is_caught(cell):
    """The check above is a count: one pair fewer (the last cycle dropped,
    which removes two pairs and adds one) fails it; the full cycle passes."""
    m = cell_model(cell)
    seq = sequence(m)
    assert not missing_pairs(m, seq)
    assert missing_pairs(m, seq[:-1])


# The audit's transition (issue 18): inputs through two buffer stages (the
# bench's context 2), fa at tt with the 3.16 ns ramp, A B CIN 100 -> 000.
# SUM still holds about 0.75 V from the 1 of the previous cycle and wins the
# latch race against the depth-3 SUM_N tree.
FA_PAIR = ({"A": 1, "B": 0, "CIN": 0}, {"A": 0, "B": 0, "CIN": 0})


def _fa(seq, tag):
    need_tool("magic")
    need_tool("ngspice")
    return characterise("pfal_fa_1", "tt", (SPECIFIED_RAMPS[0],), seq=seq, tag=tag, leakage=False,
                        log=None)[0]


def test_planted_fa_transition_is_caught(kit):
    """The bench applying 100 -> 000 (and nothing else that fails: the pair
    before it, 000 -> 100 as the cycle wraps, is one the cell passes) finds
    SUM wrong in 000, in the context with two buffer stages."""
    r = _fa(list(FA_PAIR), "planted")
    assert not r.functional
    assert any(v.startswith("A=0 B=0 CIN=0:") and "[2 driver stage(s)]" in v and "sum" in v
               for v in r.violations), r.violations


@pytest.mark.parametrize("which", [0, 1])
def test_the_same_vectors_without_the_pair_pass(kit, which):
    """Just inside: each of the two vectors after itself (the bench's
    warm-up is the last vector, so a one-vector sequence applies only that
    pair) works; it is the order 100 -> 000 that fails."""
    r = _fa([FA_PAIR[which]], f"unplanted{which}")
    assert r.functional, r.violations
