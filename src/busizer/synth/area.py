"""Cell widths for the area report and ABC's area cost.

Read from the committed LEF (``lib/busizer.lef``, rendered from the drawn
cells); a checkout without it draws the cells instead (a few seconds).
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import names, template as T

LEF = Path(__file__).resolve().parents[3] / "lib" / "busizer.lef"
ROW_HEIGHT_UM = T.CELL_HEIGHT / 1000


@lru_cache(maxsize=None)
def widths_um() -> dict[str, float]:
    """Short cell name ('pfal_fa_1', 'conv_1', ...) -> width in um."""
    if LEF.is_file():
        out = {}
        for m in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1", LEF.read_text(), re.M | re.S):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY", m.group(2))
            if size:
                out[names.short(m.group(1))] = float(size.group(1))
        return out
    from ..layout.cells import LAYOUT_CELLS, build_cell, cell_width_nm
    return {c: cell_width_nm(build_cell(c)) / 1000 for c in LAYOUT_CELLS}


def pfal_widths_um() -> dict[str, float]:
    """PFAL base name ('fa', 'and2', ...) -> width of its drive-1 cell."""
    w = widths_um()
    return {names.pfal_base(c)[0]: v for c, v in w.items() if names.pfal_base(c) and c.endswith("_1")}
