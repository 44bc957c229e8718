"""The views' tolerances, just inside and just past, on made-up numbers: the
10 % re-simulation tolerance and compare_text's normalisation (1 % of the
larger number, one unit of the last printed digit, no sign change)."""
from __future__ import annotations

import pytest

from busizer.views.consistency import REL_TOL, RESIM_TOL, check_committed, compare_text, resim_agrees

TABLE = 0.4213      # ns, a made-up delay


# ---------------------------------------------------------------- re-simulation, 10 %

@pytest.mark.parametrize("factor", [1.09, 0.91, 1.0], ids=["plus9", "minus9", "equal"])
def test_resim_inside(factor):
    assert resim_agrees(TABLE, TABLE * factor)


@pytest.mark.parametrize("factor", [1.11, 0.89, 2.0, 0.5, -1.0],
                         ids=["plus11", "minus11", "doubled", "halved", "sign"])
def test_resim_outside(factor):
    assert not resim_agrees(TABLE, TABLE * factor)


def test_resim_tolerance_is_relative_to_the_table():
    """The limit itself sits at 10 % of the committed value."""
    assert RESIM_TOL == 0.10
    assert resim_agrees(TABLE, TABLE * (1 + RESIM_TOL) - 1e-12)
    assert not resim_agrees(TABLE, TABLE * (1 + RESIM_TOL) + 1e-9)


# ---------------------------------------------------------------- compare_text, 1 %

def _cmp(a: str, b: str, **kw) -> list[str]:
    return compare_text(f"| energy | {a} |\n", f"| energy | {b} |\n", "t.md", **kw)


@pytest.mark.parametrize("b", ["100.990", "99.010", "100.000"], ids=["up", "down", "equal"])
def test_compare_within_one_percent(b):
    """1 % of the larger number: 100 -> 100.99 and 100 -> 99.01 pass."""
    assert REL_TOL == 0.01
    assert _cmp("100.000", b) == []
    assert _cmp(b, "100.000") == []


@pytest.mark.parametrize("b", ["101.020", "98.990"], ids=["up", "down"])
def test_compare_past_one_percent(b):
    probs = _cmp("100.000", b)
    assert len(probs) == 1 and "committed 100, regenerated" in probs[0], probs
    assert len(_cmp(b, "100.000")) == 1


@pytest.mark.parametrize("a,b", [
    ("0.0013187", "0.0013451"),      # a pin capacitance in pF, +2 %
    ("0.0013187", "0.0012923"),      # -2 %
    ("0.0024", "0.002448"),          # a short %g print beside a long one, +2 %
    ("0.0016834", "0.0017171"),      # an energy in pJ (buf_1: ~1.7 fJ), +2 %
], ids=["cap_up", "cap_down", "cap_short", "energy_pj"])
def test_compare_small_value_changed_2_percent_fails(a, b):
    assert len(_cmp(a, b)) == 1


@pytest.mark.parametrize("a,b", [("0.0013187", "0.0013300"), ("0.0016834", "0.0016950")],
                         ids=["cap", "energy_pj"])
def test_compare_small_value_within_1_percent_passes(a, b):
    assert _cmp(a, b) == []


@pytest.mark.parametrize("a,b", [("0.00003", "-0.00003"), ("-1.2e-05", "1.2e-05"), ("-0.0001", "0.0001"),
                                 ("5.000", "-5.000")],
                         ids=["tiny", "exponent", "last_digit", "large"])
def test_compare_sign_flip_fails(a, b):
    assert len(_cmp(a, b)) == 1
    assert len(_cmp(b, a)) == 1


@pytest.mark.parametrize("a,b", [("0.051", "0.050"), ("0.051", "0.052"), ("0.00", "-0.00"), ("0.00", "0.01")],
                         ids=["down", "up", "zero_sign", "near_zero"])
def test_compare_last_digit_rounding_passes(a, b):
    """A fixed-decimal print may round either way (0.0505 -> 0.050 or 0.051);
    -0.00 and 0.01 are two roundings of a number near zero."""
    assert _cmp(a, b) == []


@pytest.mark.parametrize("a,b", [("0.051", "0.049"), ("0.05", "0.06"), ("0.00", "0.02")],
                         ids=["two_units", "liberty_short", "near_zero"])
def test_compare_past_last_digit_fails(a, b):
    kw = {"last_digit": False} if a == "0.05" else {}
    assert len(_cmp(a, b, **kw)) == 1


def test_liberty_gets_no_last_digit_allowance(tmp_path):
    """A Liberty prints 5 significant digits: a stated 0.05 pF printed short
    does not buy a unit of 0.01 (0.06 is caught), while 1 % still passes."""
    (tmp_path / "lib").mkdir()
    text = "max_capacitance : {} ;\ncapacitance : {} ;\n"
    (tmp_path / "lib" / "x.lib").write_text(text.format("0.05", "0.0013187"))
    gen = tmp_path / "gen"
    gen.mkdir()
    (gen / "x.lib").write_text(text.format("0.06", "0.0013187"))
    probs = check_committed(tmp_path, {"lib_tt": gen / "x.lib"})
    assert len(probs) == 1 and "committed 0.05, regenerated 0.06" in probs[0], probs
    (gen / "x.lib").write_text(text.format("0.05", "0.0013300"))
    assert check_committed(tmp_path, {"lib_tt": gen / "x.lib"}) == []
