"""Pins on the router's grid (the template's promise, busizer.template).

Every signal pin of every drawn cell is an li1 stub centred on an li1 track
(x = 0.23 + 0.46k) covering at least two met1 track crossings
(y = 0.17 + 0.34k), and at one of them a router via (the kit's L1M1: mcon
0.17 square, met1 pad 0.29 x 0.23) lands inside the pin and clears every
met1 shape of the cell by m1.2 except the pin's own met1 (a pin's met1
track is a met1 pin shape too). Internal met1 lies on those tracks only.
"""
from __future__ import annotations

import pytest

from busizer import template as T
from busizer.layout import LAYOUT_CELLS
from busizer.layout.cells import build_cell, circuit
from busizer.rules import L, R

NON_SIGNAL = {"VPWR", "VGND", "VPB", "VNB", "PC"}
CELLS = [c for c in LAYOUT_CELLS if set(circuit(c).ports) - NON_SIGNAL]
VIA_HALF = R("ct.1") // 2
PAD_HX, PAD_HY = VIA_HALF + R("m1.5"), VIA_HALF + R("m1.4")


def _rects(cell, spec):
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == spec:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return out


def _label_of(cell, rect, spec):
    x0, y0, x1, y1 = rect
    for lb in cell.labels:
        if (lb.layer, lb.texttype) == spec:
            x, y = (round(v * 1000) for v in lb.origin)
            if x0 <= x <= x1 and y0 <= y <= y1:
                return lb.text
    return None


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _clear(pad, shapes) -> bool:
    """pad keeps m1.2 from every shape (both axes closer than m1.2 = too close)."""
    a0, b0, a1, b1 = pad
    for x0, y0, x1, y1 in shapes:
        gx = max(x0 - a1, a0 - x1)
        gy = max(y0 - b1, b0 - y1)
        if gx < R("m1.2") and gy < R("m1.2"):
            return False
    return True


def access_points(cell_name: str) -> dict[str, list[tuple[int, int, bool]]]:
    """pin -> [(x, y, free)] grid crossings inside its li1 pin shapes."""
    g = build_cell(cell_name)
    width = max(r[2] for r in _rects(g, L("areaid.sc")))
    met1 = _rects(g, L("met1"))
    own_pins: dict[str, list] = {}
    for rect in _rects(g, L("met1.pin")):
        own_pins.setdefault(_label_of(g, rect, L("met1.label")), []).append(rect)
    out: dict[str, list] = {}
    for rect in _rects(g, L("li1.pin")):
        net = _label_of(g, rect, L("li1.label"))
        x0, y0, x1, y1 = rect
        pts = out.setdefault(net, [])
        # the pin's own met1: drawn met1 touching its met1 pin shapes
        own = [m for m in met1 if any(_touch(m, p) for p in own_pins.get(net, []))]
        others = [m for m in met1 if m not in own]
        for kx in range(width // T.PIN_X_PITCH + 1):
            x = T.PIN_X_OFFSET + kx * T.PIN_X_PITCH
            for ky in range(T.TRACKS):
                y = T.PIN_Y_OFFSET + ky * T.TRACK_PITCH
                if x0 <= x - VIA_HALF and x + VIA_HALF <= x1 and y0 <= y - VIA_HALF and y + VIA_HALF <= y1:
                    pad = (x - PAD_HX, y - PAD_HY, x + PAD_HX, y + PAD_HY)
                    pts.append((x, y, _clear(pad, others)))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_on_router_grid(cell):
    pins = access_points(cell)
    signal = [p for p in circuit(cell).ports if p not in NON_SIGNAL]
    for p in signal:
        pts = pins.get(p, [])
        xs = {x for x, _, _ in pts}
        assert any(sum(1 for x2, _, _ in pts if x2 == x) >= T.PIN_MIN_TRACKS for x in xs), (cell, p, pts)
        assert any(free for _, _, free in pts), (cell, p, "no access point clear of the cell's met1", pts)


@pytest.mark.parametrize("cell", CELLS)
def test_internal_met1_on_router_tracks(cell):
    g = build_cell(cell)
    tracks = set(T.met1_tracks())
    H = T.CELL_HEIGHT
    for x0, y0, x1, y1 in _rects(g, L("met1")):
        if y0 < 0 or y1 > H:          # the rails straddle the edges
            continue
        assert (y0 + y1) // 2 in tracks, (cell, (x0, y0, x1, y1))
