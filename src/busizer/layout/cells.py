"""Build every busizer cell as gdstk cells and write the GDS files."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .. import static_cells as sc
from ..pfal import pfal_circuit
from .generator import CellSpec, draw_cell, draw_fill, draw_tap
from ..rules import L
from .geom import NM, new_library, write_library

PREFIX = "busizer_"
STATIC = ["inv_1", "buf_1", "buf_4", "tiehi", "tielo", "tap",
          "fill_1", "fill_2", "fill_4", "decap_4", "decap_8"]
PFAL = ["pfal_buf"]
CELL_NAMES = STATIC + PFAL


def gds_name(cell: str) -> str:
    return PREFIX + cell


def _circuit(cell: str):
    if cell.startswith("pfal_"):
        return pfal_circuit(cell[len("pfal_"):])
    return sc.static_circuit(cell)


def build_cell(cell: str) -> gdstk.Cell:
    """The gdstk cell for one busizer cell (fresh object every call)."""
    circ = _circuit(cell)
    name = gds_name(cell)
    if cell == "tap":
        return draw_tap(name, circ).cell
    if cell in sc.FILL_SITES:
        return draw_fill(name, circ, sc.FILL_SITES[cell]).cell
    spec = CellSpec(name, circ, min_sites=sc.DECAP_SITES.get(cell, 0))
    dr, _ = draw_cell(spec)
    return dr.cell


def cell_width_nm(gcell: gdstk.Cell) -> int:
    """Width from the areaid.sc boundary."""
    for p in gcell.polygons:
        if (p.layer, p.datatype) == L("areaid.sc"):
            (x0, _), (x1, _) = p.bounding_box()
            return round((x1 - x0) / NM)
    raise ValueError("no areaid.sc")


def build_library(cells=None, outdir="build/gds", libname="busizer_cells") -> dict[str, Path]:
    """Write build/gds/<cell>.gds for each cell and a library GDS with all of them."""
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    cells = list(cells or CELL_NAMES)
    paths = {}
    full = new_library(libname)
    for c in cells:
        lib = new_library(gds_name(c))
        lib.add(build_cell(c))
        p = out / f"{gds_name(c)}.gds"
        write_library(lib, p)
        paths[c] = p
        full.add(build_cell(c))
    p = out / f"{libname}.gds"
    write_library(full, p)
    paths["_library"] = p
    return paths
