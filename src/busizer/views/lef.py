"""Cell LEF rendered from the drawn cells, and the LEF-vs-GDS pin check.

The LEF is a library LEF for use with the sky130hd technology LEF (layers
li1/mcon/met1/..., nwell/pwell masterslice): it declares our own site
``busizer_site`` and one MACRO per cell. Pin ports are the drawn shapes the
GDS pin shapes mark; everything else on li1/mcon/met1 is OBS.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from .. import template as T
from ..cdl import write_atomic
from .cellview import NM, CellView, net_shapes

Poly = list[tuple[int, int]]


def _um(v: int) -> str:
    return f"{v / NM:.3f}"


def _is_rect(poly: Poly) -> tuple[int, int, int, int] | None:
    if len(poly) != 4:
        return None
    xs = sorted({x for x, _ in poly})
    ys = sorted({y for _, y in poly})
    if len(xs) != 2 or len(ys) != 2:
        return None
    # axis-aligned: every vertex is a corner of the bbox
    if {(x, y) for x, y in poly} != {(xs[0], ys[0]), (xs[0], ys[1]), (xs[1], ys[0]), (xs[1], ys[1])}:
        return None
    return xs[0], ys[0], xs[1], ys[1]


def _shape(poly: Poly, indent: str) -> str:
    r = _is_rect(poly)
    if r:
        return f"{indent}RECT {_um(r[0])} {_um(r[1])} {_um(r[2])} {_um(r[3])} ;"
    pts = " ".join(f"{_um(x)} {_um(y)}" for x, y in poly)
    return f"{indent}POLYGON {pts} ;"


def _layer_blocks(shapes: list[tuple[str, Poly]], indent: str) -> list[str]:
    out = []
    for lay in dict.fromkeys(l for l, _ in shapes):
        out.append(f"{indent}LAYER {lay} ;")
        out += [_shape(p, indent + "  ") for l, p in shapes if l == lay]
    return out


def site_lef() -> str:
    return (f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(T.SITE_WIDTH)} BY {_um(T.CELL_HEIGHT)} ;\nEND {T.SITE_NAME}\n")


def macro_lef(cv: CellView) -> str:
    if cv.height != T.CELL_HEIGHT or cv.width % T.SITE_WIDTH:
        raise ValueError(f"{cv.name}: {cv.width}x{cv.height} nm is not a whole number of "
                         f"{T.SITE_WIDTH}x{T.CELL_HEIGHT} sites")
    L = [f"MACRO {cv.name}", f"  CLASS {cv.klass} ;", f"  FOREIGN {cv.name} ;",
         "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(cv.width)} BY {_um(cv.height)} ;",
         "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    for name in sorted(cv.pins):
        p = cv.pins[name]
        L += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if name in ("VPWR", "VGND"):
            L.append("    SHAPE ABUTMENT ;")
        if p.direction == "INPUT" and p.antenna_gate_um2 > 0:
            L.append(f"    ANTENNAGATEAREA {p.antenna_gate_um2:.4f} ;")
        L += ["    PORT"] + _layer_blocks(p.shapes, "      ") + ["    END", f"  END {name}"]
    if cv.obs:
        L += ["  OBS"] + _layer_blocks(cv.obs, "    ") + ["  END"]
    L.append(f"END {cv.name}")
    return "\n".join(L) + "\n"


def library_lef(cells: list[CellView]) -> str:
    head = ["# busizer cell library LEF, generated from the drawn cells; do not edit",
            "# use with the sky130hd technology LEF", "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    body = [site_lef()] + [macro_lef(c) for c in cells]
    return "\n".join(head) + "\n".join(body) + "END LIBRARY\n"


def write_lef(cells: list[CellView], path) -> Path:
    path = Path(path)
    write_atomic(path, library_lef(cells))
    return path


# --------------------------------------------------------------------------
# reading back + LEF-vs-GDS check

def parse_lef_pins(text: str) -> dict[str, dict]:
    """{macro: {'size': (w, h) nm, 'pins': {pin: [(layer, poly nm)]}, 'obs': [...]}}"""
    out: dict[str, dict] = {}
    macro = pin = None
    section = None
    layer = None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ").split()
        kw = tok[0]
        if kw == "MACRO":
            macro = tok[1]
            out[macro] = {"size": None, "pins": {}, "obs": [], "class": None}
        elif macro is None:
            continue
        elif kw == "CLASS" and pin is None and section is None:
            out[macro]["class"] = " ".join(tok[1:])
        elif kw == "SIZE":
            out[macro]["size"] = (round(float(tok[1]) * NM), round(float(tok[3]) * NM))
        elif kw == "PIN":
            pin = tok[1]
            out[macro]["pins"][pin] = []
        elif kw == "OBS":
            section = "obs"
        elif kw == "LAYER":
            layer = tok[1]
        elif kw in ("RECT", "POLYGON"):
            v = [round(float(t) * NM) for t in tok[1:] if re.match(r"^-?[\d.]+$", t)]
            if kw == "RECT":
                x0, y0, x1, y1 = v
                poly = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            else:
                poly = list(zip(v[0::2], v[1::2]))
            if section == "obs":
                out[macro]["obs"].append((layer, poly))
            elif pin is not None:
                out[macro]["pins"][pin].append((layer, poly))
        elif kw == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif kw == "END" and len(tok) == 1 and section == "obs":
            section = None
        elif kw == "END" and len(tok) > 1 and tok[1] == macro:
            macro = pin = section = None
    return out


def check_lef_vs_gds(lef_text: str, gds, cells: list[str] | None = None) -> list[str]:
    """Every LEF pin shape must lie inside drawn GDS shapes of the same layer
    that carry that net's label; every labelled GDS pin net must be a LEF pin;
    the macro size must equal the GDS prBoundary. Returns problems (empty = pass)."""
    from .cellview import PIN, LABEL, PR_BOUNDARY
    lib = gdstk.read_gds(str(gds))
    gcells = {c.name: c for c in lib.cells}
    parsed = parse_lef_pins(lef_text)
    problems = []
    for macro in cells or list(parsed):
        if macro not in parsed:
            problems.append(f"{macro}: no MACRO in LEF")
            continue
        if macro not in gcells:
            problems.append(f"{macro}: not in GDS {gds}")
            continue
        ns = net_shapes(gds, macro, lib)
        for pin, shapes in parsed[macro]["pins"].items():
            if not shapes:
                problems.append(f"{macro}/{pin}: no PORT shapes")
            for lay, poly in shapes:
                cover = ns.get((pin, lay), [])
                lp = gdstk.Polygon([(x / NM, y / NM) for x, y in poly])
                rest = gdstk.boolean(lp, cover, "not") if cover else [lp]
                if rest and sum(abs(r.area()) for r in rest) > 1e-9:
                    problems.append(f"{macro}/{pin}: LEF {lay} shape {poly[0]}..{poly[2]} nm is not on a "
                                    f"GDS {lay} shape labelled {pin}")
        # labelled GDS pins must all be in the LEF
        flat = gcells[macro].copy(macro + "__chk", deep_copy=True)
        flat.flatten()
        gds_pins = set()
        for p in flat.get_polygons():
            lay = PIN.get((p.layer, p.datatype))
            if lay is None:
                continue
            for lb in flat.get_labels():
                if LABEL.get((lb.layer, lb.texttype)) == lay and gdstk.inside([lb.origin], p)[0]:
                    gds_pins.add(lb.text)
        for n in sorted(gds_pins - set(parsed[macro]["pins"])):
            problems.append(f"{macro}: GDS pin {n} missing from LEF")
        prb = [p for p in flat.get_polygons() if (p.layer, p.datatype) == PR_BOUNDARY]
        if prb:
            (x0, y0), (x1, y1) = prb[0].bounding_box()
            size = (round((x1 - x0) * NM), round((y1 - y0) * NM))
            if parsed[macro]["size"] != size:
                problems.append(f"{macro}: LEF SIZE {parsed[macro]['size']} != prBoundary {size}")
    return problems
