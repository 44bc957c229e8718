"""Transistor-level circuits: the one structure every view is drawn from.

A ``Circuit`` is what the CDL writer prints, what the layout generator
places, and what LVS compares against. PFAL circuits are built from the
algebra's trees (see ``pfal.py``); static cells are written by hand as
circuits (``static_cells.py``).
"""
from __future__ import annotations

from dataclasses import dataclass, field

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Device:
    """One MOSFET. Widths and lengths in integer nanometres."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_nm: int
    l_nm: int

    @property
    def is_pmos(self) -> bool:
        return "pfet" in self.model


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)

    def nets(self) -> set[str]:
        out: set[str] = set(self.ports)
        for dv in self.devices:
            out.update((dv.d, dv.g, dv.s, dv.b))
        return out
