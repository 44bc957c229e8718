"""Damage a copy of a GDS on purpose, to prove the checks can fail.

Every function reads `gds`, edits cell `top` (flat shapes and paths of that
cell only) and writes `out`; shapes are picked by layer/datatype and a point
inside them.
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
    # routes come from DEF as paths
    hits += [p for p in cell.paths
             if (layer, datatype) in zip(p.layers, p.datatypes)
             and any(gdstk.inside([at], q)[0] for q in p.to_polygons())]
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


def _box(box):
    (x0, y0), (x1, y1) = box
    return gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)))


def reshape(gds, top, layer, datatype, out, add=(), cut=()):
    """Grow and notch the shapes of one layer: each box of `add` is drawn
    (it must touch a shape of the layer, so it widens or extends that shape
    rather than drawing a new one); each box of `cut` is removed from every
    shape it overlaps. Boxes are ((x0, y0), (x1, y1)) in um."""
    lib, c = _load(gds, top)
    same = [p for p in c.polygons if p.layer == layer and p.datatype == datatype]
    for b in add:
        r = _box(b)
        if not any(gdstk.boolean(r, p, "and") for p in same):
            raise LookupError(f"{b} touches no {layer}/{datatype} shape of {top}: it would add a new shape")
        r.layer, r.datatype = layer, datatype
        c.add(r)
        same.append(r)
    for b in cut:
        r = _box(b)
        hit = [p for p in same if gdstk.boolean(p, r, "and")]
        if not hit:
            raise LookupError(f"{b} overlaps no {layer}/{datatype} shape of {top}")
        c.remove(*hit)
        for p in hit:
            same.remove(p)
            for q in gdstk.boolean(p, r, "not", layer=layer, datatype=datatype):
                c.add(q)
                same.append(q)
    lib.write_gds(str(out))
    return Path(out)


def move_reference(gds, top, child, index, dx, dy, out):
    """Shift the index-th placement of cell `child` in `top` (in placement order)."""
    lib, c = _load(gds, top)
    refs = [r for r in c.references if r.cell.name == child]
    if index >= len(refs):
        raise LookupError(f"{top} has {len(refs)} placements of {child}, not {index + 1}")
    x, y = refs[index].origin
    refs[index].origin = (x + dx, y + dy)
    lib.write_gds(str(out))
    return Path(out)

