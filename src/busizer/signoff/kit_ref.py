"""Kit cells as read-only comparison points (known-good DRC/LVS, self-test of
no_kit_cell). Cells are copied unchanged (same name, same shapes) into a GDS
under build/; nothing derived from them is ever written into busizer cells."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .common import build_dir
from .no_kit_cell import kit_gds


def kit_cell_gds(cell: str, lib: str = "sky130_fd_sc_hd", mirror: bool = False) -> Path:
    """Write kit `cell` (flattened; optionally mirrored about the x axis, as a
    cell of the same name) to build/kit_ref/<cell>[.mirror].gds and return it."""
    out_dir = build_dir() / "kit_ref"
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}{'.mirror' if mirror else ''}.gds"
    if out.exists():
        return out
    src = gdstk.read_gds(str(kit_gds(lib)))
    cells = {c.name: c for c in src.cells}
    c = cells[cell].copy(cell, x_reflection=mirror, deep_copy=True).flatten()
    lib_out = gdstk.Library(f"{lib}_ref", unit=src.unit, precision=src.precision)
    lib_out.add(c)
    lib_out.write_gds(str(out))
    return out
