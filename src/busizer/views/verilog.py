"""Verilog models with specify blocks, rendered from the cell descriptions.

PFAL cells: the rails are valid while PC is high (evaluate + hold) and both 0
while PC is low (recover + wait). The function is sampled when PC rises,
which is when the inputs, driven by the stage on the previous phase, are in
their hold phase. Inputs whose rails are not complementary at that edge give
X. Static cells are plain continuous assignments; the sense latch is written
from its set/reset behaviour. Power pins appear under ``USE_POWER_PINS`` as
in the kit's models.
"""
from __future__ import annotations

from pathlib import Path

from .. import names
from ..cdl import write_atomic
from ..netlist import Circuit
from .cellview import POWER_NETS, port_direction
from .functions import cell_function

# Without characterisation data (write_verilog(..., timing=None)) every arc
# carries these; `busizer views` passes the tt results instead.
PLACEHOLDER_DELAY_NS = 0.1
PLACEHOLDER_SETUP_NS = 0.0


def measured_timing(name: str, timing) -> dict:
    """Specify numbers of cell `name` (GDS name) from tt CornerData: the
    worst delay at the first ramp the tt Liberty tables for the cell and
    the load stage alone, and the largest setup / hold over the data pins
    (one $setup / $hold covers every pin, so it must hold for the most
    demanding one). {} when the cell has no data."""
    if timing is None:
        return {}
    short = names.short(name)
    if short in timing.static:
        s = timing.static[short]
        return {"delay_ns": round(max(s.cell_rise_ns[1][1], s.cell_fall_ns[1][1]), 3)}
    if short in timing.pfal:
        ramp = timing.ramps_for(short)[0]
        r = timing.point(short, ramp, 0.0)
        d = max(v for a in r.arcs_ns.values() for k, v in a.items() if k.endswith("delay"))
        out = {"delay_ns": round(d, 3)}
        if r.margins_ns:
            # the searched constraint (the same on every data pin: the
            # largest over them); $setup and $hold take no negative limit
            # (IEEE 1364: that is $setuphold's), and a negative one is met
            # by any edge order, so it is written as 0
            from .liberty_charz import constraint_ns
            out["setup_ns"] = max(0.0, round(constraint_ns(short, timing.corner, ramp, "setup"), 3))
            out["hold_ns"] = max(0.0, round(constraint_ns(short, timing.corner, ramp, "hold"), 3))
        return out
    return {}


def _ports(c: Circuit):
    sig = [p for p in c.ports if p not in POWER_NETS]
    pwr = [p for p in c.ports if p in POWER_NETS]
    ins = [p for p in sig if port_direction(c, p) == "INPUT"]
    outs = [p for p in sig if port_direction(c, p) == "OUTPUT"]
    return sig, pwr, ins, outs


def _header(c: Circuit) -> list[str]:
    sig, pwr, ins, outs = _ports(c)
    lines = ["`celldefine", f"module {c.name} ({', '.join(sig)}"]
    if pwr:
        lead = ", " if sig else ""
        lines += ["`ifdef USE_POWER_PINS", f"  {lead}{', '.join(pwr)}", "`endif"]
    lines.append(");")
    if ins:
        lines.append(f"  input {', '.join(ins)};")
    if outs:
        lines.append(f"  output {', '.join(outs)};")
    if pwr:
        lines += ["`ifdef USE_POWER_PINS", f"  inout {', '.join(pwr)};", "`else"]
        lines += [f"  {'supply1' if POWER_NETS[p] == 'POWER' else 'supply0'} {p};" for p in pwr]
        lines.append("`endif")
    return lines


def _footer() -> list[str]:
    return ["endmodule", "`endcelldefine", ""]


def pfal_module(c: Circuit, outputs: list[tuple[str, str]], inputs: list[str],
                delay_ns: float = PLACEHOLDER_DELAY_NS, setup_ns: float = PLACEHOLDER_SETUP_NS,
                hold_ns: float = PLACEHOLDER_SETUP_NS) -> str:
    """``outputs``: (rail, Verilog expression over the true input rails)."""
    L = _header(c)
    valid = " & ".join(f"({a} ^ {a}_N)" for a in inputs)
    for y, expr in outputs:
        L += [f"  reg {y}_q;",
              f"  always @(posedge PC) {y}_q <= ({valid}) ? ({expr}) : 1'bx;",
              f"  assign {y} = PC & {y}_q;",
              f"  assign {y}_N = PC & ~{y}_q;"]
    L.append("  specify")
    for y, _ in outputs:
        for r in (y, y + "_N"):
            L.append(f"    (posedge PC => ({r} +: 1'b1)) = ({delay_ns}, {delay_ns});")
            L.append(f"    (negedge PC => ({r} +: 1'b0)) = ({delay_ns}, {delay_ns});")
    for a in inputs:
        for r in (a, a + "_N"):
            L.append(f"    $setup({r}, posedge PC, {setup_ns});")
            L.append(f"    $hold(posedge PC, {r}, {hold_ns});")
    L.append("  endspecify")
    return "\n".join(L + _footer())


def static_module(c: Circuit, functions: dict[str, str], delay_ns: float = PLACEHOLDER_DELAY_NS) -> str:
    L = _header(c)
    _, _, ins, outs = _ports(c)
    for y in outs:
        L.append(f"  assign {y} = {functions[y]};")
    if ins and outs:
        L.append("  specify")
        L += [f"    ({a} => {y}) = ({delay_ns}, {delay_ns});" for a in ins for y in outs]
        L.append("  endspecify")
    return "\n".join(L + _footer())


def sense_module(c: Circuit, delay_ns: float = PLACEHOLDER_DELAY_NS) -> str:
    """The dual-rail-to-static latch: set by A, reset by A_N, holds when both are 0."""
    L = _header(c)
    L += ["  reg q;",
          "  initial q = 1'bx;",
          "  always @(A or A_N)",
          "    if (A & ~A_N) q = 1'b1;",
          "    else if (~A & A_N) q = 1'b0;",
          "    else if (A & A_N) q = 1'bx;",
          "  assign Q = q;",
          "  specify",
          f"    (A => Q) = ({delay_ns}, {delay_ns});",
          f"    (A_N => Q) = ({delay_ns}, {delay_ns});",
          "  endspecify"]
    return "\n".join(L + _footer())


def cell_module(c: Circuit, timing=None) -> str:
    """The model of any busizer circuit, chosen by what the cell computes."""
    fn = cell_function(c)
    t = measured_timing(c.name, timing)
    if fn.kind == "pfal":
        return pfal_module(c, [(y, e) for y, e in fn.outputs.items() if not y.endswith("_N")], fn.inputs, **t)
    if fn.kind == "conv":
        return _conv_module(c, **t)
    if fn.kind == "sense":
        return sense_module(c, **t)
    if fn.kind == "tie":
        return static_module(c, {y: f"1'b{v}" for y, v in fn.outputs.items()})
    return static_module(c, fn.outputs, **t)


def _conv_module(c: Circuit, delay_ns: float = PLACEHOLDER_DELAY_NS,
                 setup_ns: float = PLACEHOLDER_SETUP_NS, hold_ns: float = PLACEHOLDER_SETUP_NS) -> str:
    L = _header(c)
    L += ["  reg y_q;",
          "  always @(posedge PC) y_q <= D;",
          "  assign Y = PC & y_q;",
          "  assign Y_N = PC & ~y_q;",
          "  specify"]
    for r in ("Y", "Y_N"):
        L.append(f"    (posedge PC => ({r} +: 1'b1)) = ({delay_ns}, {delay_ns});")
        L.append(f"    (negedge PC => ({r} +: 1'b0)) = ({delay_ns}, {delay_ns});")
    L += [f"    $setup(D, posedge PC, {setup_ns});",
          f"    $hold(posedge PC, D, {hold_ns});", "  endspecify"]
    return "\n".join(L + _footer())


def complement_module(alias: str, base: Circuit) -> str:
    """NAND2 and its kin: the base cell with its output rails exchanged."""
    c = Circuit(alias, list(base.ports), base.devices)
    L = _header(c)
    conns = []
    for p in base.ports:
        if p in POWER_NETS:
            continue
        q = p
        if port_direction(base, p) == "OUTPUT":
            q = p[:-2] if p.endswith("_N") else p + "_N"
        conns.append(f".{p}({q})")
    L += ["`ifdef USE_POWER_PINS",
          f"  {base.name} base ({', '.join(conns)}, .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));",
          "`else", f"  {base.name} base ({', '.join(conns)});", "`endif"]
    return "\n".join(L + _footer())


def library_verilog(circuits: list[Circuit], timing=None) -> str:
    from ..cells import COMPLEMENTS
    head = ["// busizer cell models; generated from the cell descriptions, do not edit.",
            "`timescale 1ns / 1ps", ""]
    mods = [cell_module(c, timing) for c in circuits]
    by_name = {c.name: c for c in circuits}
    from ..sizing import DRIVES
    for k in DRIVES:                 # every drive: busizer__pfal_nand2_1, .._2
        for alias, base in COMPLEMENTS.items():
            b = by_name.get(names.full(names.pfal(base, k)))
            if b is not None:
                mods.append(complement_module(names.full(names.pfal(alias, k)), b))
    return "\n".join(head) + "\n".join(mods)


def write_verilog(circuits: list[Circuit], path, timing=None) -> Path:
    path = Path(path)
    write_atomic(path, library_verilog(circuits, timing))
    return path
