"""What the characteriser needs to know about a cell: its ports by role and
its function, taken from busizer.cells (PFAL) and interface_cells (conv,
sense). Nothing here is simulated."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Callable

from .. import names
from ..cells import PFAL_CELLS, pfal_cell
from ..errors import BusizerError


@dataclass(frozen=True)
class CellModel:
    name: str                            # short name, e.g. "pfal_buf_1", "conv_1"
    top: str                             # GDS / subckt name, e.g. "busizer__pfal_buf_1"
    kind: str                            # "pfal" | "conv" | "sense"
    inputs: tuple[str, ...]              # logical inputs (dual-rail A/A_N unless kind=conv)
    outputs: tuple[str, ...]             # logical outputs (dual-rail Y/Y_N unless kind=sense)
    function: Callable[[dict], dict]     # {input: 0/1} -> {output: 0/1}

    def vectors(self) -> list[dict[str, int]]:
        return [dict(zip(self.inputs, bits))
                for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    @property
    def dual_rail_in(self) -> bool:
        return self.kind != "conv"

    @property
    def dual_rail_out(self) -> bool:
        return self.kind != "sense"

    @property
    def clocked(self) -> bool:
        return self.kind != "sense"


def _pfal_model(short: str, name: str) -> CellModel:
    spec = pfal_cell(short)
    fns = spec.functions()

    def f(env, fns=fns):
        return {y: int(node.eval(env)) for y, node in fns}

    return CellModel(name, names.full(name), "pfal", tuple(spec.inputs),
                     tuple(y for y, _ in fns), f)


def cell_model(cell: str) -> CellModel:
    """Accepts 'pfal_buf_1', 'busizer__pfal_buf_1', 'conv_1', 'sense_1'
    (and the bare PFAL function name 'buf' for x1)."""
    c = names.short(cell)
    if c == "conv_1":
        # Y = D, Y_N = !D, valid in hold (interface_cells.conv_circuit)
        return CellModel(c, names.full(c), "conv", ("D",), ("Y",), lambda e: {"Y": e["D"]})
    if c == "sense_1":
        # Q = A captured in hold, held through reset (interface_cells.sense_circuit)
        return CellModel(c, names.full(c), "sense", ("A",), ("Q",), lambda e: {"Q": e["A"]})
    if c in PFAL_CELLS:
        return _pfal_model(c, names.pfal(c))
    bd = names.pfal_base(c)
    if bd and bd[0] in PFAL_CELLS:
        return _pfal_model(bd[0], c)
    raise BusizerError(f"no characterisation model for cell {cell!r}")
