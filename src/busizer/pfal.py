"""PFAL gates: the algebra's trees plus the PFAL latch, as transistor circuits.

A PFAL gate (Vetuli, Di Pascoli, Reyneri) is two cross-coupled pFETs from the
power clock PC to the rails Y / Y_N, two cross-coupled nFETs from the rails
to VGND, and the evaluation tree from PC to the rails in parallel with the
pFETs. The tree comes from ``trees``; nothing here knows a cell's function.
"""
from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from . import names, trees
from .cells import PfalCell, pfal_cell
from .netlist import NFET, NFET_LVT, PFET, Circuit, Device
from .sizing import DEFAULT, Sizing


@dataclass
class Gate:
    """One PFAL output pair and everything the algebra says about it."""

    y: str
    function: object           # expr.Node
    order: list[str]
    slx: object                # slx.Expr, the switch-level expression
    tree: nx.MultiDiGraph


def gates(cell: PfalCell) -> list[Gate]:
    out = []
    for i, (y, f) in enumerate(cell.functions()):
        order = trees.best_order(f, list(cell.inputs))
        e = trees.to_slx(trees.shannon(f, order))
        g = trees.build_tree(e, y, y + "_N", prefix=f"n{i}_" if len(cell.outputs) > 1 else "n")
        out.append(Gate(y, f, order, e, g))
    return out


def tree_devices(tree: nx.MultiDiGraph, sizing: Sizing, start: int = 0) -> list[Device]:
    """One nfet_01v8_lvt per switch, in a fixed order (by net, then gate)."""
    edges = sorted(tree.edges(data=True), key=lambda e: (_net_key(e[0]), _net_key(e[1]), e[2]["gate"]))
    return [Device(f"XT{start + k}", NFET_LVT, v, d["gate"], u, "VNB", sizing.tree_w_nm, sizing.l_nm)
            for k, (u, v, d) in enumerate(edges)]


def _net_key(n: str):
    order = {"PC": 0}
    return (order.get(n, 1), len(n), n)


def latch_devices(y: str, k: int, sizing: Sizing) -> list[Device]:
    yn = y + "_N"
    p, n, l = sizing.load_p_w_nm, sizing.latch_n_w_nm, sizing.l_nm
    return [
        Device(f"XP{2 * k}", PFET, y, yn, "PC", "VPB", p, l),
        Device(f"XP{2 * k + 1}", PFET, yn, y, "PC", "VPB", p, l),
        Device(f"XL{2 * k}", NFET, y, yn, "VGND", "VNB", n, l),
        Device(f"XL{2 * k + 1}", NFET, yn, y, "VGND", "VNB", n, l),
    ]


def cell_name(cell: str, drive: int = 1) -> str:
    return names.full(names.pfal(cell, drive))


def pfal_circuit(cell: str, sizing: Sizing = DEFAULT) -> Circuit:
    return pfal_circuit_from(pfal_cell(cell), sizing)


def pfal_circuit_from(spec: PfalCell, sizing: Sizing = DEFAULT) -> Circuit:
    c = Circuit(cell_name(spec.name), spec.ports())
    latch, tree = [], []
    for k, g in enumerate(gates(spec)):
        latch += latch_devices(g.y, k, sizing)
        tree += tree_devices(g.tree, sizing, start=len(tree))
    c.devices = latch + tree
    return c
