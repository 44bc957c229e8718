"""One drawn cell as the abstract views see it: outline, pins, obstructions.

Read from the GDS (pin-purpose shapes + labels, drawing shapes, prBoundary)
and the cell's ``Circuit`` (pin directions and use). Integer nanometres.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..errors import BusizerError
from ..netlist import Circuit

# GDS (layer, datatype) -> LEF layer name, per purpose.
DRAWING = {(67, 20): "li1", (68, 20): "met1", (69, 20): "met2",
           (64, 20): "nwell", (67, 44): "mcon", (68, 44): "via"}
PIN = {(67, 16): "li1", (68, 16): "met1", (69, 16): "met2",
       (64, 16): "nwell", (122, 16): "pwell"}
LABEL = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2",
         (64, 5): "nwell", (64, 59): "pwell", (122, 5): "pwell",
         # a label on the pin purpose itself is accepted too
         (67, 16): "li1", (68, 16): "met1", (69, 16): "met2", (64, 16): "nwell",
         (122, 16): "pwell"}
PR_BOUNDARY = (235, 4)
TAP = (65, 44)
DIFF = (65, 20)
OBS_LAYERS = ("li1", "mcon", "met1", "via", "met2")   # what the router must avoid

POWER_NETS = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
CLOCK_NETS = {"PC"}

NM = 1000  # GDS user unit is the micrometre


def _nm(v: float) -> int:
    return int(round(v * NM))


Poly = list[tuple[int, int]]  # integer nm vertices


@dataclass
class Pin:
    name: str
    direction: str       # INPUT OUTPUT INOUT
    use: str             # SIGNAL CLOCK POWER GROUND
    shapes: list[tuple[str, Poly]] = field(default_factory=list)   # (lef layer, polygon)
    antenna_gate_um2: float = 0.0


@dataclass
class CellView:
    name: str
    circuit: Circuit
    width: int
    height: int
    klass: str            # LEF CLASS, e.g. "CORE", "CORE WELLTAP"
    pins: dict[str, Pin]
    obs: list[tuple[str, Poly]]
    gds: Path | None = None

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6

    def signal_pins(self) -> list[Pin]:
        return [p for p in self.pins.values() if p.use not in ("POWER", "GROUND")]


def _poly_nm(p: gdstk.Polygon) -> Poly:
    return [(_nm(x), _nm(y)) for x, y in p.points]


def _to_gdstk(poly: Poly, layer=0) -> gdstk.Polygon:
    return gdstk.Polygon([(x / NM, y / NM) for x, y in poly], layer=layer)


def _inside(pt, p: gdstk.Polygon) -> bool:
    return bool(gdstk.inside([pt], p)[0])


def _touch(a: gdstk.Polygon, b: gdstk.Polygon) -> bool:
    return bool(gdstk.boolean(a, b, "and"))


def port_direction(c: Circuit, port: str) -> str:
    """INPUT if the port only drives gates, OUTPUT if it reaches a source/drain.

    PFAL's PC (the power clock) feeds sources and drains of the latch and
    tree; it is an input that supplies the cell (INPUT, USE CLOCK)."""
    if port in POWER_NETS:
        return "INOUT"
    if port in CLOCK_NETS:
        return "INPUT"
    sd = any(port in (d.d, d.s) for d in c.devices)
    gate = any(port == d.g for d in c.devices)
    if sd:
        return "OUTPUT"
    if gate:
        return "INPUT"
    return "INOUT"


def port_use(port: str) -> str:
    if port in POWER_NETS:
        return POWER_NETS[port]
    if port in CLOCK_NETS:
        return "CLOCK"
    return "SIGNAL"


def gate_area_um2(c: Circuit, port: str) -> float:
    return sum(d.w_nm * d.l_nm for d in c.devices if d.g == port) / 1e6


def tie_value(c: Circuit) -> int | None:
    """1 / 0 if the cell is a tie cell (one output, no inputs), else None.

    Decided from the structure: the output is pulled to VPWR by a pFET
    (tie-high) or to VGND by an nFET (tie-low). (A switch-level evaluation
    cannot decide it: the tie's two devices form a loop with two fixed points.)"""
    sig = [p for p in c.ports if p not in POWER_NETS and p not in CLOCK_NETS]
    if len(sig) != 1 or port_direction(c, sig[0]) != "OUTPUT" or not c.devices:
        return None
    y = sig[0]
    up = any(d.is_pmos and {d.d, d.s} == {y, "VPWR"} for d in c.devices)
    down = any(not d.is_pmos and {d.d, d.s} == {y, "VGND"} for d in c.devices)
    if up != down:
        return 1 if up else 0
    return None


def cell_class(c: Circuit, has_tap: bool) -> str:
    """LEF CLASS from the circuit and the drawing (as the kit's hd library):
    no devices + taps -> WELLTAP; no devices -> SPACER; tie -> TIEHIGH/TIELOW."""
    if not c.devices:
        return "CORE WELLTAP" if has_tap else "CORE SPACER"
    t = tie_value(c)
    if t is not None:
        return "CORE TIEHIGH" if t else "CORE TIELOW"
    return "CORE"


def read_cell(gds, name: str, circuit: Circuit, lib: gdstk.Library | None = None) -> CellView:
    """Read one cell (flattened) from a GDS file and combine it with its circuit."""
    gds = Path(gds)
    if lib is None:
        lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise BusizerError(f"cell {name} not in {gds}")
    cell = cells[name].copy(name + "__flat", deep_copy=True)
    cell.flatten()
    polys = cell.get_polygons()
    labels = cell.get_labels()
    by: dict[tuple[int, int], list[gdstk.Polygon]] = {}
    for p in polys:
        by.setdefault((p.layer, p.datatype), []).append(p)

    prb = by.get(PR_BOUNDARY)
    if prb:
        xs = [x for p in prb for x, _ in p.points]
        ys = [y for p in prb for _, y in p.points]
    else:
        (x0, y0), (x1, y1) = cell.bounding_box()
        xs, ys = [x0, x1], [y0, y1]
    ox, oy = _nm(min(xs)), _nm(min(ys))
    if (ox, oy) != (0, 0):
        raise BusizerError(f"{name}: prBoundary origin is {(ox, oy)} nm, expected (0, 0)")
    width, height = _nm(max(xs)) - ox, _nm(max(ys)) - oy

    # labelled pin shapes: net name from the label that lies in the shape
    pin_shapes: list[tuple[str, str, gdstk.Polygon]] = []   # (net, layer, polygon)
    for spec, lay in PIN.items():
        for p in by.get(spec, []):
            nets = {lb.text for lb in labels
                    if LABEL.get((lb.layer, lb.texttype)) == lay and _inside(lb.origin, p)}
            if len(nets) != 1:
                raise BusizerError(f"{name}: {lay} pin shape at {p.bounding_box()} has labels {sorted(nets)}")
            pin_shapes.append((nets.pop(), lay, p))

    merged = {lay: (gdstk.boolean(by[spec], [], "or") if by.get(spec) else [])
              for spec, lay in DRAWING.items()}

    ports = set(circuit.ports)
    pins: dict[str, Pin] = {}
    for net, lay, p in pin_shapes:
        if net not in ports:
            raise BusizerError(f"{name}: pin label {net} is not a port of {circuit.name}")
        pin = pins.setdefault(net, Pin(net, port_direction(circuit, net), port_use(net),
                                       antenna_gate_um2=gate_area_um2(circuit, net)))
        # the port is the whole drawn shape the pin shape marks (as the kit's
        # LEF): metal of the pin's net left out of PORT and OBS would let the
        # router put another net on it.
        body = [d for d in merged.get(lay, []) if _touch(d, p)] if lay in merged else []
        for sh in (body or [p]):
            poly = _poly_nm(sh)
            if (lay, poly) not in pin.shapes:
                pin.shapes.append((lay, poly))
    missing = [pt for pt in circuit.ports if pt not in pins]
    if missing:
        raise BusizerError(f"{name}: ports without a labelled pin shape: {missing}")

    # obstructions: routing-layer drawing not attached to any pin shape
    obs: list[tuple[str, Poly]] = []
    for lay in OBS_LAYERS:
        for p in merged.get(lay, []):
            if any(pl == lay and _touch(p, ps) for _, pl, ps in pin_shapes):
                continue
            obs.append((lay, _poly_nm(p)))
    has_tap = bool(by.get(TAP))
    return CellView(name, circuit, width, height, cell_class(circuit, has_tap), pins, obs, gds)


def net_shapes(gds, name: str, lib: gdstk.Library | None = None) -> dict[tuple[str, str], list[gdstk.Polygon]]:
    """(net, lef layer) -> drawing polygons (merged) that carry that net's label
    or overlap a pin shape labelled with it. Used by the LEF-vs-GDS check."""
    if lib is None:
        lib = gdstk.read_gds(str(gds))
    cell = {c.name: c for c in lib.cells}[name].copy(name + "__flat2", deep_copy=True)
    cell.flatten()
    labels = cell.get_labels()
    by: dict[tuple[int, int], list[gdstk.Polygon]] = {}
    for p in cell.get_polygons():
        by.setdefault((p.layer, p.datatype), []).append(p)
    draw_of = {v: k for k, v in DRAWING.items()}
    out: dict[tuple[str, str], list[gdstk.Polygon]] = {}
    for lay in set(PIN.values()):
        dspec = draw_of.get(lay)
        if lay == "pwell":
            # no pwell drawing layer in sky130: the pin shape marks the well
            draw = gdstk.boolean(by.get((122, 16), []), [], "or") if by.get((122, 16)) else []
        else:
            draw = gdstk.boolean(by.get(dspec, []), [], "or") if by.get(dspec) else []
        pinspec = [k for k, v in PIN.items() if v == lay][0]
        pins = by.get(pinspec, [])
        for d in draw:
            nets = {lb.text for lb in labels
                    if LABEL.get((lb.layer, lb.texttype)) == lay and _inside(lb.origin, d)}
            for p in pins:
                if _touch(d, p):
                    nets |= {lb.text for lb in labels
                             if LABEL.get((lb.layer, lb.texttype)) == lay and _inside(lb.origin, p)}
            for n in nets:
                out.setdefault((n, lay), []).append(d)
    return out
