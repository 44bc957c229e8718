"""Damage a copy of a GDS on purpose, to prove the checks can fail.

Every function reads `gds`, edits cell `top` (flat shapes of that cell only)
and writes `out`; shapes are picked by layer/datatype and a point inside them.
"""
from __future__ import annotations

from pathlib import Path

import gdstk


def _load(gds, top):
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise KeyError(f"{top} not in {gds}")
    return lib, cells[top]


def _pick(cell, layer, datatype, at):
    hits = [p for p in cell.polygons
            if p.layer == layer and p.datatype == datatype and gdstk.inside([at], p)[0]]
    if not hits:
        raise LookupError(f"no {layer}/{datatype} shape at {at} in {cell.name}")
    return hits


def move_shape(gds, top, layer, datatype, at, dx, dy, out, all_hits=False):
    lib, c = _load(gds, top)
    hits = _pick(c, layer, datatype, at)
    for p in (hits if all_hits else hits[:1]):
        p.translate(dx, dy)
    lib.write_gds(str(out))
    return Path(out)


def delete_shape(gds, top, layer, datatype, at, out, all_hits=True):
    lib, c = _load(gds, top)
    hits = _pick(c, layer, datatype, at)
    c.remove(*(hits if all_hits else hits[:1]))
    lib.write_gds(str(out))
    return Path(out)


def swap_labels(gds, top, a, b, out):
    """Exchange the texts of labels a and b (both purposes): swaps the pins' nets."""
    lib, c = _load(gds, top)
    la = [lb for lb in c.labels if lb.text == a]
    lbb = [lb for lb in c.labels if lb.text == b]
    if not la or not lbb:
        raise LookupError(f"labels {a}/{b} not both in {top}")
    for lb in la:
        lb.text = b
    for lb in lbb:
        lb.text = a
    lib.write_gds(str(out))
    return Path(out)
