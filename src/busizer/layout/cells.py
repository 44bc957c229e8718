"""Build every busizer cell as gdstk cells and write the GDS files."""
from __future__ import annotations

import dataclasses
import hashlib
import os
import pickle
from pathlib import Path

import gdstk

from .. import names, static_cells as sc
from ..cells import PFAL_CELLS
from ..interface_cells import INTERFACE_CELLS
from ..netlist import Circuit
from ..pfal import pfal_circuit
from ..sizing import DRIVES, for_cell, load_record
from .generator import CellLayout, CellSpec, draw_fill, draw_tap
from ..rules import L
from .geom import NM, new_library, write_library

STATIC = ["inv_1", "buf_1", "buf_4", "tiehi_1", "tielo_1", "tap_1",
          "fill_1", "fill_2", "fill_4", "decap_4", "decap_8"]
TAP = "tap_1"
# PFAL cells at x1 drive, one per entry of busizer.cells, then the larger drives.
PFAL = [names.pfal(n) for n in PFAL_CELLS]
INTERFACE = list(INTERFACE_CELLS)
CELL_NAMES = STATIC + PFAL
# Interface cells and larger drives (an x2 of every PFAL function, sized for
# four PFAL loads: charz.bench.FANOUT), listed after the static and x1 PFAL cells.
PFAL_X2 = [names.pfal(n, 2) for n in PFAL_CELLS]
EXTRA_CELLS = INTERFACE + PFAL_X2
LAYOUT_CELLS = CELL_NAMES + EXTRA_CELLS


def gds_name(cell: str) -> str:
    """'pfal_xor2_1' -> 'busizer__pfal_xor2_1' (busizer.names)."""
    return names.full(cell)


def circuit(cell: str) -> Circuit:
    """The transistor circuit of a library cell, named as its GDS cell.

    PFAL cells (``pfal_<name>_<drive>``) come from the algebra's trees via
    ``busizer.pfal.pfal_circuit`` with the drive's sizing record, ``conv`` and
    ``sense`` from ``busizer.interface_cells``, the rest from
    ``busizer.static_cells``.
    """
    if cell.startswith("pfal_"):
        base, drive = names.pfal_base(cell) or (cell, 0)
        if base not in PFAL_CELLS or (drive not in DRIVES and f"pfal_{base}_{drive}" not in load_record()):
            raise KeyError(f"unknown PFAL cell {cell!r}")
        c = pfal_circuit(base, for_cell(base, drive))
    elif cell in INTERFACE_CELLS:
        c = INTERFACE_CELLS[cell]()
    elif cell in sc.STATIC_CELLS:
        c = sc.static_circuit(cell)
    else:
        raise KeyError(f"unknown cell {cell!r}")
    return dataclasses.replace(c, name=gds_name(cell), devices=list(c.devices))




def build_cell(cell: str) -> gdstk.Cell:
    """The gdstk cell for one busizer cell (fresh object every call)."""
    circ = circuit(cell)
    name = gds_name(cell)
    if cell == TAP:
        return draw_tap(name, circ).cell
    if cell in sc.FILL_SITES:
        return draw_fill(name, circ, sc.FILL_SITES[cell]).cell
    return layout(cell).draw().cell


_LAYOUTS: dict[tuple[str, str], CellLayout] = {}
# Placements on disk, keyed by the generator's sources and the cell's spec, so
# that the processes of one `make library` / `make test` run (check, block,
# views, the tests) place each cell once. BUSIZER_LAYOUT_CACHE=0 turns it off
# (the determinism and hash tests place afresh).
_SOURCES = [Path(__file__).parent / f for f in ("generator.py", "geom.py", "cells.py")] + \
    [Path(__file__).parents[1] / f for f in ("rules.py", "template.py", "netlist.py")]


def _cache_path(spec: CellSpec) -> Path | None:
    if os.environ.get("BUSIZER_LAYOUT_CACHE", "1") == "0":
        return None
    from ..signoff.common import build_dir
    h = hashlib.sha256(repr(spec).encode())
    for f in _SOURCES:
        h.update(f.read_bytes())
    return build_dir() / "cache" / "layout" / f"{spec.name}.{h.hexdigest()[:20]}.pickle"


def layout(cell: str) -> CellLayout:
    """Placed and routed cell (cached in the process and under build/cache:
    placement is deterministic and the slow part)."""
    # keyed by the spec too: the sizing record can change a cell's widths
    # within one process (busizer size sizes pfal_buf_1 first, then the
    # others among its new drawing)
    spec = CellSpec(gds_name(cell), circuit(cell), min_sites=sc.DECAP_SITES.get(cell, 0))
    key = (cell, repr(spec))
    if key not in _LAYOUTS:
        p = _cache_path(spec)
        if p is not None and p.exists():
            _LAYOUTS[key] = pickle.loads(p.read_bytes())
        else:
            _LAYOUTS[key] = CellLayout(spec)
            if p is not None:
                p.parent.mkdir(parents=True, exist_ok=True)
                tmp = p.with_suffix(f".{os.getpid()}.tmp")
                tmp.write_bytes(pickle.dumps(_LAYOUTS[key]))
                os.replace(tmp, p)
    return _LAYOUTS[key]


def warm(cells=None) -> None:
    """Place every cell once in this process. Call before forking worker
    pools: placement is the slow part, and a forked worker inherits the
    cache instead of placing its cell again."""
    for c in cells or LAYOUT_CELLS:
        if c not in sc.FILL_SITES:
            layout(c)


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
