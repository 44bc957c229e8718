"""The Liberty's energy (issue 18): a clocked cell's dissipation per cycle
(own PC and VPWR + in through its inputs - out through its outputs), never
below zero, tabled on the output pins over PC's transition x the load; the
sense latch's per change of Q. Nothing the library prints is negative."""
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from busizer.errors import BusizerError
from busizer.views.liberty_charz import _energy, sense_toggle_fj

ROOT = Path(__file__).resolve().parents[1]


def _r(e, toggle=None):
    return SimpleNamespace(cell="pfal_buf_1", corner="tt", ramp_ns=3.162, extra_load_ff=0.0,
                           energy_fj=e, energy_toggle_fj=toggle)


@pytest.mark.parametrize("e", [0.0, 1e-9, 12.5])
def test_a_dissipation_at_or_above_zero_is_tabled(e):
    assert _energy(_r(e)) == e


@pytest.mark.parametrize("e", [-1e-9, -0.4])
def test_a_dissipation_below_zero_is_refused(e):
    with pytest.raises(BusizerError, match="below zero"):
        _energy(_r(e))


def test_sense_energy_per_toggle():
    assert sense_toggle_fj(_r(20.0, toggle=40.0)) == 40.0
    assert sense_toggle_fj(_r(20.0, toggle=0.0)) == 0.0
    with pytest.raises(BusizerError, match="below zero"):
        sense_toggle_fj(_r(20.0, toggle=-1e-9))
    with pytest.raises(BusizerError, match="no change of Q"):
        sense_toggle_fj(_r(20.0, toggle=None))


# ----------------------------------------------------------------- the committed files

def _energy_numbers(text: str):
    """(context, value) of every number the text states as an energy: the
    Liberty's power tables, and markdown table cells in a column whose
    header names an energy (E, fJ, energy)."""
    out = []
    for m in re.finditer(r"(rise_power|fall_power) \([^)]*\) \{.*?values \((.*?)\) ;", text, re.S):
        out += [(m.group(1), float(x)) for x in re.findall(r"[-+]?\d[\d.eE+-]*", m.group(2))]
    header = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(line) <= set("|-: "):
            continue
        for h, c in zip(header, cells):
            if re.search(r"\bE\b|fJ|energy", h, re.I):
                out += [(h, float(x)) for x in re.findall(r"(?<![\w.])[-+−]?\d+\.\d+", c.replace("−", "-"))]
    return out


def _files():
    return (sorted((ROOT / "lib").glob("*.lib")) + sorted((ROOT / "datasheets").glob("*.md"))
            + sorted((ROOT / "reports").glob("*.md")))


def test_no_negative_energy_in_lib_datasheets_or_reports():
    bad = []
    n = 0
    for f in _files():
        nums = _energy_numbers(f.read_text())
        n += len(nums)
        bad += [f"{f.relative_to(ROOT)}: {what} {v}" for what, v in nums if v < 0]
    assert n > 1000, n          # the scan reads the energies it is meant to
    assert not bad, bad[:10]


def test_the_scan_finds_a_negative_energy():
    """A damaged copy: one Liberty power value and one datasheet energy made
    negative are both found."""
    lib = (ROOT / "lib" / "busizer__tt_025C_1v80.lib").read_text()
    i = lib.index("rise_power (busizer_pc_power)")
    j = lib.index('"', lib.index("values", i)) + 1
    bad_lib = lib[:j] + "-" + lib[j:]
    assert any(v < 0 for _, v in _energy_numbers(bad_lib))
    page = "| corner | ramp (ns) | E/cycle (fJ) |\n|---|---|---|\n| tt | 3.16 | -1.45 |\n"
    assert _energy_numbers(page) == [("E/cycle (fJ)", -1.45)]
