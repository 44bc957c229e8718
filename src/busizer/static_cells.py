"""Static (non-adiabatic) helper cells as transistor circuits.

These are drawn by the same generator as the PFAL cells. Widths and lengths
in integer nanometres. Devices that are electrically one wide transistor are
written as parallel fingers (suffix ``_<k>``), which LVS merges.
"""
from __future__ import annotations

from .netlist import NFET, PFET, Circuit, Device

L_MIN = 150          # poly.1a
L_DECAP = 400        # longest gate that fits one gate column of the generator

_PORTS_IO = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
_PORTS_TIE = ["Y", "VPWR", "VGND", "VPB", "VNB"]
_PORTS_PWR = ["VPWR", "VGND", "VPB", "VNB"]


def _inv(prefix: str, a: str, y: str, wn: int, wp: int, fingers: int = 1) -> list[Device]:
    out = []
    for k in range(fingers):
        sfx = f"_{k}" if fingers > 1 else ""
        out.append(Device(f"XN{prefix}{sfx}", NFET, y, a, "VGND", "VNB", wn, L_MIN))
        out.append(Device(f"XP{prefix}{sfx}", PFET, y, a, "VPWR", "VPB", wp, L_MIN))
    return out


def inv_1() -> Circuit:
    return Circuit("inv_1", list(_PORTS_IO), _inv("0", "A", "Y", 650, 1000))


def buf_1() -> Circuit:
    return Circuit("buf_1", list(_PORTS_IO),
                   _inv("0", "A", "X", 420, 640) + _inv("1", "X", "Y", 650, 1000))


def buf_4() -> Circuit:
    return Circuit("buf_4", list(_PORTS_IO),
                   _inv("0", "A", "X", 650, 1000) + _inv("1", "X", "Y", 650, 1000, fingers=4))


def tiehi_1() -> Circuit:
    # nFET holds the internal node low, pFET it drives pulls Y up.
    return Circuit("tiehi_1", list(_PORTS_TIE), [
        Device("XN0", NFET, "LO", "Y", "VGND", "VNB", 420, L_MIN),
        Device("XP0", PFET, "Y", "LO", "VPWR", "VPB", 640, L_MIN),
    ])


def tielo_1() -> Circuit:
    return Circuit("tielo_1", list(_PORTS_TIE), [
        Device("XP0", PFET, "HI", "Y", "VPWR", "VPB", 640, L_MIN),
        Device("XN0", NFET, "Y", "HI", "VGND", "VNB", 420, L_MIN),
    ])


def _decap(name: str, fingers: int) -> Circuit:
    """Cross-coupled decap: gate capacitance between the rails, no S=D devices.

    The nFETs' gates sit on HI, which a pFET (gate XL) pulls to VPWR; the
    pFETs' gates sit on XL, which an nFET (gate HI) pulls to VGND. In the
    stable state HI = VPWR and XL = VGND, so every gate oxide lies between the
    rails (the decoupling capacitance) behind a channel resistance, and each
    device's source and drain are different nodes: a MOS capacitor with S = D
    makes Magic warn "device missing 1 terminal" on extraction (the kit's own
    decaps do the same).
    """
    devs = []
    for k in range(fingers):
        devs.append(Device(f"XN0_{k}", NFET, "XL", "HI", "VGND", "VNB", 1000, L_DECAP))
        devs.append(Device(f"XP0_{k}", PFET, "HI", "XL", "VPWR", "VPB", 1000, L_DECAP))
    return Circuit(name, list(_PORTS_PWR), devs)


def decap_4() -> Circuit:
    return _decap("decap_4", 1)


def decap_8() -> Circuit:
    return _decap("decap_8", 4)


def _empty(name: str) -> Circuit:
    return Circuit(name, list(_PORTS_PWR), [])


def tap_1() -> Circuit:
    return _empty("tap_1")


def fill_1() -> Circuit:
    return _empty("fill_1")


def fill_2() -> Circuit:
    return _empty("fill_2")


def fill_4() -> Circuit:
    return _empty("fill_4")


STATIC_CELLS = {
    "inv_1": inv_1, "buf_1": buf_1, "buf_4": buf_4,
    "tiehi_1": tiehi_1, "tielo_1": tielo_1,
    "decap_4": decap_4, "decap_8": decap_8,
    "tap_1": tap_1, "fill_1": fill_1, "fill_2": fill_2, "fill_4": fill_4,
}

# Fixed widths (sites) of the cells that carry no devices.
FILL_SITES = {"fill_1": 1, "fill_2": 2, "fill_4": 4, "tap_1": 1}
DECAP_SITES = {"decap_4": 4, "decap_8": 8}


def static_circuit(name: str) -> Circuit:
    return STATIC_CELLS[name]()
