"""What the harness (tests/test_harness.py) does not already assert: a lone
cell really shows latch-up errors, every cell's extraction ran without a
warning, and a wrong reference is caught. (Both DRC decks on every
cell between taps and on the abutment array run once, in the harness.)

Each test works in its own build directory (BUSIZER_BUILD -> tmp_path), so
tests share no work directories and can run in parallel.
"""
from __future__ import annotations

import pytest

from conftest import need_tool

from busizer import cdl, signoff
from busizer.layout import LAYOUT_CELLS as CELL_NAMES
from busizer.layout.cells import build_library, circuit, gds_name

DEVICE_CELLS = [c for c in CELL_NAMES if circuit(c).devices]


@pytest.fixture
def own_build(tmp_path, monkeypatch, kit):
    monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path / "build"))
    return tmp_path


def test_magic_lone_cell_reports_latchup(own_build):
    """The check really counts: a lone logic cell has no taps (LU.2/LU.3)."""
    need_tool("magic")
    gds = build_library(["inv_1"], outdir=own_build, libname="lone")["inv_1"]
    r = signoff.magic_drc(gds, gds_name("inv_1"))
    assert not r.passed and any("LU." in w for w in r.details["rules"]), r.details["rules"]


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_extraction_has_no_warning(cell):
    """The extraction the harness matched with LVS (the cache `make library`
    filled, keyed by the cell's GDS bytes) ran without a Magic warning."""
    need_tool("magic")
    from busizer.charz.netlists import extraction
    log = extraction(cell)["log"].read_text()
    assert "Extracting" in log
    assert "warning" not in log.split("Extracting", 1)[-1].lower(), log[-2000:]


def test_lvs_catches_a_wrong_reference(own_build):
    """A reference with one gate swapped does not match."""
    need_tool("magic")
    need_tool("netgen")
    cell = "pfal_and2_1"
    top = gds_name(cell)
    gds = build_library([cell], outdir=own_build / "gds", libname="lib")[cell]
    e = signoff.extract(gds, top, pex=False)
    c = circuit(cell)
    t = next(i for i, d in enumerate(c.devices) if d.name.startswith("XT"))
    d = c.devices[t]
    c.devices[t] = type(d)(d.name, d.model, d.d, "B_N" if d.g != "B_N" else "A", d.s, d.b, d.w_nm, d.l_nm)
    ref = own_build / "wrong.spice"
    ref.write_text(cdl.subckt(c))
    assert not signoff.lvs(e.details["lvs_spice"], top, ref, top).passed
