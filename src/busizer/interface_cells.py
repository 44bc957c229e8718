"""Cells at the boundary between static CMOS and PFAL.

``conv`` (static to dual rail): a PFAL buffer whose tree is gated by the
static input D and by its complement from a small static inverter, so the
rails follow D during the evaluate and hold phases of the cell's power
clock. D must be stable from the start of evaluate to the end of hold.

``sense`` (dual rail to static): a cross-coupled NOR latch set by the true
rail and reset by the false rail, then an output inverter. During hold one
rail is high and writes the latch; during reset both rails are low, which
leaves a NOR latch holding, so the static output stays valid through reset
and wait until the next hold. Static supplies only (VPWR/VGND).
"""
from __future__ import annotations

from .names import full
from .netlist import NFET, NFET_LVT, PFET, Circuit, Device
from .pfal import latch_devices
from .sizing import DEFAULT, Sizing

STATIC_WN, STATIC_WP = 420, 640   # smallest static pair that fits the template's rows


def conv_circuit(sizing: Sizing = DEFAULT) -> Circuit:
    s = sizing
    c = Circuit(full("conv_1"), ["D", "Y", "Y_N", "PC", "VPWR", "VGND", "VPB", "VNB"])
    c.devices = latch_devices("Y", 0, s) + [
        Device("XT0", NFET_LVT, "Y", "D", "PC", "VNB", s.tree_w_nm, s.l_nm),
        Device("XT1", NFET_LVT, "Y_N", "DB", "PC", "VNB", s.tree_w_nm, s.l_nm),
        Device("XNS0", NFET, "DB", "D", "VGND", "VNB", STATIC_WN, s.l_nm),
        Device("XPS0", PFET, "DB", "D", "VPWR", "VPB", STATIC_WP, s.l_nm),
    ]
    return c


def _nor2(tag: str, a: str, b: str, y: str, l_nm: int) -> list[Device]:
    mid = f"m{tag}"
    return [
        Device(f"XPA{tag}", PFET, mid, a, "VPWR", "VPB", STATIC_WP * 2, l_nm),
        Device(f"XPB{tag}", PFET, y, b, mid, "VPB", STATIC_WP * 2, l_nm),
        Device(f"XNA{tag}", NFET, y, a, "VGND", "VNB", STATIC_WN, l_nm),
        Device(f"XNB{tag}", NFET, y, b, "VGND", "VNB", STATIC_WN, l_nm),
    ]


def sense_circuit(sizing: Sizing = DEFAULT) -> Circuit:
    l_nm = sizing.l_nm
    c = Circuit(full("sense_1"), ["A", "A_N", "Q", "VPWR", "VGND", "VPB", "VNB"])
    c.devices = (_nor2("0", "A", "QI", "QB", l_nm)        # QB = NOR(A, QI)
                 + _nor2("1", "A_N", "QB", "QI", l_nm)    # QI = NOR(A_N, QB)
                 + [Device("XNO", NFET, "Q", "QB", "VGND", "VNB", STATIC_WN * 2, l_nm),
                    Device("XPO", PFET, "Q", "QB", "VPWR", "VPB", STATIC_WP * 2, l_nm)])
    return c


INTERFACE_CELLS = {"conv_1": conv_circuit, "sense_1": sense_circuit}
