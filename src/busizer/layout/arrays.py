"""Test arrangements of cells: tap rows and the all-pairs abutment array.

Rows follow the placer's convention: row 0 in R0 (VGND at its bottom), row 1
mirrored (MX) so that the two rows share the VPWR rail, row 2 in R0 sharing
VGND with row 1, and so on. Cells in a row abut edge to edge.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from .. import template as T
from .cells import LAYOUT_CELLS, TAP, build_cell, cell_width_nm, gds_name
from .geom import NM, new_library, write_library

# Tap cell spacing inside test rows: well below the LU.2/LU.3 limit.
TEST_TAP_RUN = T.TAP_RECOMMENDED_DISTANCE


def _place(top: gdstk.Cell, cell: gdstk.Cell, x: int, row: int, orient: str, width: int) -> None:
    """Place ``cell`` with its lower-left site corner at x in row ``row``."""
    mx_row = row % 2 == 1
    y = (row + 1) * T.CELL_HEIGHT if mx_row else row * T.CELL_HEIGHT
    # row orientation (R0 / MX) combined with the cell's own flip (R0 / MY)
    flip_x = orient == "MY"
    if not mx_row and not flip_x:
        ref = gdstk.Reference(cell, (x * NM, y * NM))
    elif mx_row and not flip_x:
        ref = gdstk.Reference(cell, (x * NM, y * NM), x_reflection=True)
    elif not mx_row and flip_x:      # MY: mirror about the y axis
        ref = gdstk.Reference(cell, ((x + width) * NM, y * NM), rotation=3.141592653589793, x_reflection=True)
    else:                            # MX row + MY = R180
        ref = gdstk.Reference(cell, ((x + width) * NM, y * NM), rotation=3.141592653589793)
    top.add(ref)


class _Builder:
    def __init__(self, cells: list[str]):
        self.lib = new_library("busizer_test")
        self.cells = {c: build_cell(c) for c in sorted(set(cells) | {TAP})}
        self.width = {c: cell_width_nm(g) for c, g in self.cells.items()}
        for g in self.cells.values():
            self.lib.add(g)

    def row(self, top: gdstk.Cell, row: int, seq: list[tuple[str, str]]) -> int:
        """Place a row with taps at both ends and every TEST_TAP_RUN; returns width."""
        x = 0
        since = 0
        self._put(top, TAP, "R0", x, row)
        x += self.width[TAP]
        for c, o in seq:
            w = self.width[c]
            if since + w > TEST_TAP_RUN:
                self._put(top, TAP, "R0", x, row)
                x += self.width[TAP]
                since = 0
            self._put(top, c, o, x, row)
            x += w
            since += w
        self._put(top, TAP, "R0", x, row)
        return x + self.width[TAP]

    def _put(self, top, c, o, x, row):
        _place(top, self.cells[c], x, row, o, self.width[c])


def tap_row(cell: str, outdir="build/drc", rows: int = 2) -> tuple[Path, str]:
    """The cell between two taps, in an R0 row and an MX row sharing VPWR."""
    b = _Builder([cell])
    topname = f"taprow_{cell}"
    top = gdstk.Cell(topname)
    for r in range(rows):
        b.row(top, r, [(cell, "R0")])
    b.lib.add(top)
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{topname}.gds"
    write_library(b.lib, p)
    return p.resolve(), topname


def abutment_sequence(cells: list[str]) -> list[tuple[str, str]]:
    """Every unordered pair (incl. a cell with itself) in all four edge pairings."""
    seq = []
    for i, a in enumerate(cells):
        for b in cells[i:]:
            for oa, ob in (("R0", "R0"), ("MY", "MY"), ("R0", "MY"), ("MY", "R0")):
                seq += [(a, oa), (b, ob)]
    return seq


def abutment_array(cells: list[str] | None = None, outdir="build/drc", row_width: int = 60000,
                   topname: str = "abut_array") -> tuple[Path, str]:
    """All-pairs abutment array: R0/MY side by side, rows alternating R0/MX."""
    cells = list(cells or LAYOUT_CELLS)
    b = _Builder(cells)
    top = gdstk.Cell(topname)
    seq = abutment_sequence(cells)
    rows: list[list[tuple[str, str]]] = [[]]
    w = 0
    for k in range(0, len(seq), 2):
        pair = seq[k:k + 2]
        pw = sum(b.width[c] for c, _ in pair)
        if w + pw > row_width and rows[-1]:
            rows.append([])
            w = 0
        rows[-1] += pair
        w += pw
    # each row also appears mirrored (MX) above an R0 row, so vertical
    # abutment over both rails meets different cells
    for r, seq_r in enumerate(rows):
        b.row(top, r, seq_r)
    b.lib.add(top)
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{topname}.gds"
    write_library(b.lib, p)
    return p.resolve(), topname
