"""PFAL cell circuits. STUB: replaced by the tree-derived builder (issue 2)."""
from __future__ import annotations

from .netlist import NFET, NFET_LVT, PFET, Circuit, Device
from .sizing import DEFAULT, Sizing


def pfal_circuit(cell: str, sizing: Sizing = DEFAULT) -> Circuit:
    if cell != "buf":
        raise KeyError(cell)
    s = sizing
    c = Circuit("pfal_buf", ["A", "A_N", "Y", "Y_N", "PC", "VPWR", "VGND", "VPB", "VNB"])
    c.devices = [
        Device("XP0", PFET, "Y", "Y_N", "PC", "VPB", s.load_p_w_nm, s.l_nm),
        Device("XP1", PFET, "Y_N", "Y", "PC", "VPB", s.load_p_w_nm, s.l_nm),
        Device("XL0", NFET, "Y", "Y_N", "VGND", "VNB", s.latch_n_w_nm, s.l_nm),
        Device("XL1", NFET, "Y_N", "Y", "VGND", "VNB", s.latch_n_w_nm, s.l_nm),
        Device("XT0", NFET_LVT, "Y", "A", "PC", "VNB", s.tree_w_nm, s.l_nm),
        Device("XT1", NFET_LVT, "Y_N", "A_N", "PC", "VNB", s.tree_w_nm, s.l_nm),
    ]
    return c
