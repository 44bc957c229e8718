"""Magic / KLayout checks of the generated cells in their test arrangements."""
from __future__ import annotations

import os
import shutil

import pytest

from busizer.layout import CELL_NAMES
from busizer.layout.arrays import abutment_array, tap_row
from busizer.layout.drc import klayout_drc, magic_drc, magic_extract

needs_magic = pytest.mark.skipif(
    shutil.which("magic") is None or not os.environ.get("PDK_ROOT"), reason="magic / PDK not available")
needs_klayout = pytest.mark.skipif(
    shutil.which("klayout") is None or not os.environ.get("PDK_ROOT"), reason="klayout / PDK not available")


@needs_magic
@pytest.mark.parametrize("cell", CELL_NAMES)
def test_magic_tap_row_clean(cell, tmp_path):
    gds, top = tap_row(cell, outdir=tmp_path)
    n, why, _ = magic_drc(gds, top)
    assert n == 0, why


@needs_magic
def test_magic_lone_cell_reports_latchup(tmp_path):
    """The helper really counts: a lone logic cell has no taps (LU.2/LU.3)."""
    from busizer.layout.cells import build_cell
    from busizer.layout.geom import new_library, write_library
    lib = new_library()
    lib.add(build_cell("inv_1"))
    p = tmp_path / "inv.gds"
    write_library(lib, p)
    n, why, _ = magic_drc(p, "busizer_inv_1")
    assert n > 0 and any("LU." in w for w in why)


@needs_magic
def test_magic_abutment_array_clean(tmp_path):
    gds, top = abutment_array(outdir=tmp_path)
    n, why, _ = magic_drc(gds, top)
    assert n == 0, why


@needs_klayout
def test_klayout_abutment_array_clean(tmp_path):
    gds, top = abutment_array(outdir=tmp_path)
    n, cats = klayout_drc(gds, top)
    assert n == 0, cats


@needs_magic
def test_extract_pfal_buf(tmp_path):
    from busizer.layout.cells import build_cell
    from busizer.layout.geom import new_library, write_library
    from busizer.pfal import pfal_circuit
    lib = new_library()
    lib.add(build_cell("pfal_buf"))
    p = tmp_path / "pfal_buf.gds"
    write_library(lib, p)
    sp = magic_extract(p, "busizer_pfal_buf")
    devs = []
    for line in sp.splitlines():
        if line.startswith("X"):
            f = line.split()
            params = dict(kv.split("=") for kv in f[6:] if "=" in kv)
            devs.append((f[5], round(float(params["w"]) * 1000), round(float(params["l"]) * 1000),
                         frozenset((f[1], f[3])), f[2], f[4]))
    want = []
    for d in pfal_circuit("buf").devices:
        want.append((d.model, d.w_nm, d.l_nm, frozenset((d.d, d.s)), d.g, d.b))
    from collections import Counter
    assert Counter(devs) == Counter(want)
    header = [l for l in sp.splitlines() if l.startswith(".subckt")][0].split()[2:]
    assert set(header) == set(pfal_circuit("buf").ports)
