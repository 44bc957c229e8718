"""What the characteriser needs to know about a cell: its ports by role and
its function, taken from busizer.cells (PFAL) and interface_cells (conv,
sense). Nothing here is simulated."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Callable

from ..cells import PFAL_CELLS, pfal_cell
from ..errors import BusizerError


@dataclass(frozen=True)
class CellModel:
    name: str                            # library name, e.g. "pfal_buf", "conv"
    top: str                             # GDS / subckt name, e.g. "busizer_pfal_buf"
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

    return CellModel(name, f"busizer_{name}", "pfal", tuple(spec.inputs),
                     tuple(y for y, _ in fns), f)


def cell_model(cell: str) -> CellModel:
    """Accepts 'buf', 'pfal_buf', 'busizer_pfal_buf', 'conv', 'sense'."""
    c = cell[len("busizer_"):] if cell.startswith("busizer_") else cell
    if c == "conv":
        # Y = D, Y_N = !D, valid in hold (interface_cells.conv_circuit)
        return CellModel("conv", "busizer_conv", "conv", ("D",), ("Y",), lambda e: {"Y": e["D"]})
    if c == "sense":
        # Q = A captured in hold, held through reset (interface_cells.sense_circuit)
        return CellModel("sense", "busizer_sense", "sense", ("A",), ("Q",), lambda e: {"Q": e["A"]})
    short = c[len("pfal_"):] if c.startswith("pfal_") else c
    if short in PFAL_CELLS:
        return _pfal_model(short, f"pfal_{short}")
    # larger drives: pfal_<cell>_<n> has the function of pfal_<cell>
    head, _, tail = short.rpartition("_")
    if head in PFAL_CELLS and tail.isdigit():
        return _pfal_model(head, f"pfal_{short}")
    raise BusizerError(f"no characterisation model for cell {cell!r}")
