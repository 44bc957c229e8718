"""Build the cell GDS (the layout generator) and render every view from it."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from ..cdl import library as cdl_library, write_atomic
from ..netlist import Circuit
from .cellview import CellView, read_cell
from .lef import check_lef_vs_gds, write_lef
from .liberty import write_liberty


def cell_circuit(cell: str) -> Circuit:
    """The cell's circuit, named as its GDS cell (busizer_<cell>)."""
    from ..layout.cells import circuit, gds_name  # the generator's own mapping
    return dataclasses.replace(circuit(cell), name=gds_name(cell))


@dataclass
class LibraryViews:
    gds: Path                    # one GDS holding every cell
    lef: Path
    lib: Path
    cdl: Path
    cells: dict[str, CellView]   # by GDS name
    lef_problems: list[str]


def build_views(outdir, cells: list[str] | None = None, name: str = "busizer") -> LibraryViews:
    """Draw the cells into outdir/gds, then write outdir/{name}.lef/.lib/.cdl
    and run the LEF-vs-GDS check."""
    from ..layout.cells import CELL_NAMES, build_library, gds_name
    outdir = Path(outdir)
    cells = list(cells or CELL_NAMES)
    paths = build_library(cells, outdir=outdir / "gds", libname=f"{name}_cells")
    gds = paths["_library"]
    import gdstk
    glib = gdstk.read_gds(str(gds))
    views = {}
    for c in cells:
        circ = cell_circuit(c)
        views[gds_name(c)] = read_cell(gds, gds_name(c), circ, lib=glib)
    order = list(views.values())
    lef = write_lef(order, outdir / f"{name}.lef")
    lib = write_liberty(order, outdir / f"{name}.lib", name)
    cdl = outdir / f"{name}.cdl"
    write_atomic(cdl, cdl_library([v.circuit for v in order], f"{name} cells (LVS reference)"))
    problems = check_lef_vs_gds(lef.read_text(), gds, list(views))
    return LibraryViews(gds, lef, lib, cdl, views, problems)
