"""The library's cell descriptions: the one place a cell's function is written.

Every view is derived from these entries: the algebra turns a PFAL entry's
expressions into trees, the trees give the CDL and the layout, and the
later views are rendered from the drawn and simulated cell.
"""
from __future__ import annotations

from dataclasses import dataclass

from .errors import BusizerError
from .expr import Node, check_inputs, parse

SUPPLY_PORTS = ["PC", "VPWR", "VGND", "VPB", "VNB"]


@dataclass(frozen=True)
class PfalCell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[tuple[str, str], ...]  # (output name, expression)
    summary: str

    def functions(self) -> list[tuple[str, Node]]:
        out = []
        for y, text in self.outputs:
            f = parse(text)
            check_inputs(f, list(self.inputs), text)
            out.append((y, f))
        return out

    def ports(self) -> list[str]:
        """Fixed order: inputs as dual-rail pairs, outputs as pairs, then supplies."""
        p: list[str] = []
        for a in self.inputs:
            p += [a, a + "_N"]
        for y, _ in self.outputs:
            p += [y, y + "_N"]
        return p + SUPPLY_PORTS


PFAL_CELLS: dict[str, PfalCell] = {c.name: c for c in [
    PfalCell("buf", ("A",), (("Y", "A"),), "buffer; Y_N gives the inverter"),
    PfalCell("and2", ("A", "B"), (("Y", "A & B"),), "AND2; Y_N gives NAND2"),
    PfalCell("or2", ("A", "B"), (("Y", "A | B"),), "OR2; Y_N gives NOR2"),
    PfalCell("xor2", ("A", "B"), (("Y", "A ^ B"),), "XOR2; Y_N gives XNOR2"),
    PfalCell("mux2", ("A0", "A1", "S"), (("Y", "S ? A1 : A0"),), "2:1 multiplexer"),
    PfalCell("ao21", ("A1", "A2", "B1"), (("Y", "A1 & A2 | B1"),), "AND-OR; Y_N gives AOI21"),
    PfalCell("maj3", ("A", "B", "C"), (("Y", "MAJ(A, B, C)"),), "3-input majority"),
    PfalCell("xor3", ("A", "B", "C"), (("Y", "A ^ B ^ C"),), "XOR3; Y_N gives XNOR3"),
    PfalCell("fa", ("A", "B", "CIN"), (("SUM", "A ^ B ^ CIN"), ("COUT", "MAJ(A, B, CIN)")),
             "full adder: two PFAL gates in one cell"),
]}

# A dual-rail gate gives its complement for free: NAND2 is AND2 with Y and
# Y_N exchanged. These names exist in Verilog and Liberty so that a user (or
# a synthesis tool) can instantiate them; they have no layout of their own:
# the P&R flow rewrites each instance to its base cell with the output rails
# exchanged (pnr.verilog.resolve_aliases).
COMPLEMENTS: dict[str, str] = {
    "inv": "buf", "nand2": "and2", "nor2": "or2", "xnor2": "xor2",
    "aoi21": "ao21", "xnor3": "xor3",
}

# Cells between static CMOS and PFAL; their netlists are in interface_cells.py.
INTERFACE_SUMMARY: dict[str, str] = {
    "conv_1": "Y = D, Y_N = !D (static to dual rail, valid in hold)",
    "sense_1": "Q = A captured in hold, held through reset (dual rail to static)",
}

# Static cells OpenROAD needs; their transistor netlists live in static_cells.py.
STATIC_CELLS: dict[str, str] = {
    "inv_1": "Y = !A",
    "buf_1": "Y = A",
    "buf_4": "Y = A (4x drive)",
    "tiehi_1": "HI = 1",
    "tielo_1": "LO = 0",
    "tap_1": "well and substrate taps",
    "fill_1": "filler, 1 site",
    "fill_2": "filler, 2 sites",
    "fill_4": "filler, 4 sites",
    "decap_4": "decoupling capacitor, 4 sites",
    "decap_8": "decoupling capacitor, 8 sites",
}


def pfal_cell(name: str) -> PfalCell:
    if name not in PFAL_CELLS:
        raise BusizerError(f"unknown PFAL cell {name!r}: choose one of {', '.join(PFAL_CELLS)}")
    return PFAL_CELLS[name]
