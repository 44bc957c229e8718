"""Thin drawing layer over gdstk: integer-nanometre rectangles on named layers."""
from __future__ import annotations

import datetime

import gdstk

from ..rules import GRID_NM, L

# Fixed library timestamp: same input -> same bytes.
GDS_TIMESTAMP = datetime.datetime(2024, 1, 1, 0, 0, 0)
UNIT = 1e-6
PRECISION = 1e-9
NM = 1e-3  # one nanometre in user units (um)


class OffGrid(ValueError):
    pass


def _chk(*vals: int) -> None:
    for v in vals:
        if int(v) != v or int(v) % GRID_NM:
            raise OffGrid(f"coordinate {v} nm is off the {GRID_NM} nm grid")


class Drawer:
    """Collects shapes for one cell. All coordinates are integer nanometres."""

    def __init__(self, name: str):
        self.cell = gdstk.Cell(name)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        _chk(x0, y0, x1, y1)
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        if x1 == x0 or y1 == y0:
            raise ValueError(f"degenerate rectangle on {layer}: {(x0, y0, x1, y1)}")
        ly, dt = L(layer)
        self.cell.add(gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=ly, datatype=dt))

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        _chk(x, y)
        ly, dt = L(layer)
        self.cell.add(gdstk.Label(text, (x * NM, y * NM), layer=ly, texttype=dt))


def new_library(name: str = "busizer") -> gdstk.Library:
    return gdstk.Library(name, unit=UNIT, precision=PRECISION)


def write_library(lib: gdstk.Library, path) -> None:
    lib.write_gds(str(path), timestamp=GDS_TIMESTAMP)
