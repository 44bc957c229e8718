"""What each cell computes, in one place for every view (Verilog, Liberty).

Read from the cell description, never typed per view: PFAL cells from their
expressions in ``cells.py`` (any drive), conv from its definition, the sense
latch as a set/reset latch, static cells by switch-level evaluation of their
circuit, tie cells from their structure.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .. import names
from ..netlist import Circuit
from .cellview import POWER_NETS, port_direction, tie_value


@dataclass
class CellFunction:
    kind: str                    # 'pfal', 'conv', 'sense', 'static', 'tie', 'none'
    inputs: list[str]            # true rails only for dual-rail cells
    outputs: dict[str, str]      # every output pin -> expression (Liberty/Verilog syntax)


def sop(names: list[str], table: dict[tuple[int, ...], int]) -> str:
    """Sum of products over ``names`` ("1"/"0" for constants, a literal when it is one)."""
    ones = [bits for bits, v in table.items() if v]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    for i, n in enumerate(names):
        if all(v == bits[i] for bits, v in table.items()):
            return n
        if all(v != bits[i] for bits, v in table.items()):
            return f"!{n}"
    terms = ["&".join(n if b else f"!{n}" for n, b in zip(names, bits)) for bits in ones]
    return " | ".join(f"({t})" for t in terms)


def complement_of(name: str) -> str | None:
    """'busizer__pfal_nand2_1' -> 'busizer__pfal_and2_1' (the drawn cell it is made from)."""
    from ..cells import COMPLEMENTS
    bd = names.pfal_base(name)
    if bd and bd[0] in COMPLEMENTS:
        return names.full(names.pfal(COMPLEMENTS[bd[0]], bd[1]))
    return None


def swap_rails(outputs: dict[str, str]) -> dict[str, str]:
    """Y <-> Y_N for every output pair."""
    return {(y[:-2] if y.endswith("_N") else y + "_N"): e for y, e in outputs.items()}


def pfal_base(name: str) -> str | None:
    """'busizer__pfal_buf_2' -> 'buf'; None if not a PFAL cell."""
    from ..cells import PFAL_CELLS
    bd = names.pfal_base(name)
    return bd[0] if bd and bd[0] in PFAL_CELLS else None


def signal_ports(c: Circuit) -> tuple[list[str], list[str]]:
    sig = [p for p in c.ports if p not in POWER_NETS]
    return ([p for p in sig if port_direction(c, p) == "INPUT"],
            [p for p in sig if port_direction(c, p) == "OUTPUT"])


def cell_function(c: Circuit) -> CellFunction:
    from ..cells import PFAL_CELLS
    short = names.short(c.name)
    comp = complement_of(c.name)
    if comp:
        import dataclasses
        f = cell_function(dataclasses.replace(c, name=comp))
        return CellFunction("pfal", f.inputs, swap_rails(f.outputs))
    base = pfal_base(c.name)
    if base:
        spec = PFAL_CELLS[base]
        ins = list(spec.inputs)
        outs = {}
        for y, f in spec.functions():
            table = {bits: f.eval(dict(zip(ins, bits))) for bits in itertools.product((0, 1), repeat=len(ins))}
            outs[y] = sop(ins, table)
            outs[y + "_N"] = sop(ins, {k: 1 - v for k, v in table.items()})
        return CellFunction("pfal", ins, outs)
    if short == "conv_1":
        return CellFunction("conv", ["D"], {"Y": "D", "Y_N": "!D"})
    if short == "sense_1":
        return CellFunction("sense", ["A"], {"Q": "IQ"})
    ins, outs = signal_ports(c)
    if not outs:
        return CellFunction("none", ins, {})
    t = tie_value(c)
    if t is not None:
        return CellFunction("tie", [], {outs[0]: str(t)})
    return CellFunction("static", ins, {y: _evaluate(c, ins, y) for y in outs})


def _evaluate(c: Circuit, ins: list[str], y: str) -> str:
    from ..algebra import H, L
    from ..evaluate import settle
    table = {}
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = settle(c, {n: (H if b else L) for n, b in zip(ins, bits)}, L, {})[y]
        if v not in (H, L):
            raise ValueError(f"{c.name}: {y} is {v} for {dict(zip(ins, bits))}")
        table[bits] = int(v is H)
    return sop(ins, table)
