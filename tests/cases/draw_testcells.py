"""Hand-drawn SKY130 test layouts for the sign-off harness tests.

These are NOT library cells: they are minimal, deliberately simple layouts
(an inverter and a 2-input NAND with their own well taps) drawn rectangle
by rectangle so the harness can be exercised before the layout generator
exists, and so the mutation tests have a known-clean starting point.

Coordinates in micrometres on the 5 nm grid.
"""
from __future__ import annotations

import gdstk

L = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "sc": (81, 4), "prb": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "nwell": (64, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "nwell": (64, 16)}

H = 2.72


def _r(cell, layer, x0, y0, x1, y1):
    ly, dt = L[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))


def _pin(cell, layer, name, x0, y0, x1, y1):
    """Drawing + pin shape + label."""
    _r(cell, layer, x0, y0, x1, y1)
    ly, dt = PIN[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    ly, tt = LABEL[layer]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=ly, texttype=tt))


def _frame(c, w, dx1):
    """Rails, taps, wells and implants common to both cells.

    dx1: right edge of the transistor diffusion."""
    # wells / implants
    _r(c, "nwell", -0.19, 1.30, w + 0.19, 3.03)
    _r(c, "psdm", 0, -0.26, w, 0.26)          # ptap
    _r(c, "nsdm", 0, 0.26, w, 1.19)            # ndiff
    _r(c, "psdm", 0, 1.425, w, 2.47)           # pdiff
    _r(c, "nsdm", 0, 2.47, w, 2.98)            # ntap
    # taps under the rails
    _r(c, "tap", 0.34, -0.125, dx1, 0.125)
    _r(c, "tap", 0.34, H - 0.125, dx1, H + 0.125)
    x = 0.46
    while x + 0.17 <= dx1 - 0.12 + 1e-9:
        _r(c, "licon", x, -0.085, x + 0.17, 0.085)
        _r(c, "licon", x, H - 0.085, x + 0.17, H + 0.085)
        x += 0.34
    # li + met1 rails with mcons
    _r(c, "li", 0, -0.085, w, 0.085)
    _r(c, "li", 0, H - 0.085, w, H + 0.085)
    x = 0.145
    while x + 0.17 <= w - 0.06 + 1e-9:
        _r(c, "mcon", x, -0.085, x + 0.17, 0.085)
        _r(c, "mcon", x, H - 0.085, x + 0.17, H + 0.085)
        x += 0.46
    _pin(c, "met1", "VGND", 0, -0.24, w, 0.24)
    _pin(c, "met1", "VPWR", 0, H - 0.24, w, H + 0.24)
    _r(c, "sc", 0, 0, w, H)
    _r(c, "prb", 0, 0, w, H)


def _diff_licon(c, x, y):
    _r(c, "licon", x, y, x + 0.17, y + 0.17)


def inverter(name="bzt_inv") -> gdstk.Cell:
    c = gdstk.Cell(name)
    w = 1.38
    _frame(c, w, 1.07)
    _r(c, "diff", 0.34, 0.40, 1.07, 0.95)      # nfet W=0.55
    _r(c, "diff", 0.34, 1.55, 1.07, 2.30)      # pfet W=0.75
    _r(c, "poly", 0.63, 0.27, 0.78, 2.43)      # L=0.15
    # gate contact
    _r(c, "poly", 0.39, 1.09, 0.72, 1.36)
    _r(c, "licon", 0.47, 1.14, 0.64, 1.31)
    _r(c, "npc", 0.37, 1.04, 0.74, 1.41)
    _pin(c, "li", "A", 0.25, 1.06, 0.64, 1.39)
    # source/drain contacts
    for y in (0.59, 1.80):
        _diff_licon(c, 0.405, y)
        _diff_licon(c, 0.835, y)
    _r(c, "li", 0.405, 0.0, 0.575, 0.84)       # VGND strap
    _r(c, "li", 0.405, 1.72, 0.575, H)         # VPWR strap
    _pin(c, "li", "Y", 0.835, 0.51, 1.005, 2.05)
    return c


def nand2(name="bzt_nand2") -> gdstk.Cell:
    c = gdstk.Cell(name)
    w = 1.84
    _frame(c, w, 1.50)
    _r(c, "diff", 0.34, 0.40, 1.50, 0.95)
    _r(c, "diff", 0.34, 1.55, 1.50, 2.30)
    _r(c, "poly", 0.63, 0.27, 0.78, 2.43)      # A
    _r(c, "poly", 1.06, 0.27, 1.21, 2.43)      # B
    _r(c, "poly", 0.39, 1.09, 0.72, 1.36)
    _r(c, "licon", 0.47, 1.14, 0.64, 1.31)
    _r(c, "poly", 1.02, 1.09, 1.35, 1.36)
    _r(c, "licon", 1.10, 1.14, 1.27, 1.31)
    _r(c, "npc", 0.37, 1.04, 1.37, 1.41)
    _pin(c, "li", "A", 0.25, 1.06, 0.64, 1.39)
    _pin(c, "li", "B", 1.10, 1.06, 1.60, 1.39)
    # nfet stack: VGND | A | (internal) | B | Y
    _diff_licon(c, 0.405, 0.59)
    _diff_licon(c, 1.265, 0.59)
    _r(c, "li", 0.405, 0.0, 0.575, 0.84)
    _r(c, "li", 1.265, 0.51, 1.435, 0.84)
    _r(c, "mcon", 1.265, 0.59, 1.435, 0.76)
    # pfets: VPWR | A | Y | B | VPWR
    for x in (0.405, 0.835, 1.265):
        _diff_licon(c, x, 1.80)
    _r(c, "li", 0.405, 1.72, 0.575, H)
    _r(c, "li", 1.265, 1.72, 1.435, H)
    _r(c, "li", 0.835, 1.72, 1.005, 2.05)
    _r(c, "mcon", 0.835, 1.80, 1.005, 1.97)
    # Y on met1
    y = gdstk.Polygon([(1.205, 0.53), (1.495, 0.53), (1.495, 2.03), (0.775, 2.03),
                       (0.775, 1.74), (1.205, 1.74)], layer=68, datatype=20)
    c.add(y)
    _pin(c, "met1", "Y", 1.205, 0.90, 1.495, 1.40)
    return c


def write(path, cells):
    lib = gdstk.Library("busizer_signoff_tests", unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path))
    return path


if __name__ == "__main__":
    import sys
    out = sys.argv[1] if len(sys.argv) > 1 else "build/signoff_tests/testcells.gds"
    write(out, [inverter(), nand2()])
