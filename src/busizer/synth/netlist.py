"""The balanced network as flat structural Verilog of busizer cells.

What ``busizer.pnr.verilog.parse_verilog`` reads: one module, scalar
ports and wires, named-port instances, no assigns (an output port is the
net of the cell that drives it). Cells by their full kit-style names;
PFAL cells by their base names, an inversion written as exchanged rails.
Internal nets and instances begin with ``bz_``.
"""
from __future__ import annotations

import re
from collections import Counter

from .. import names
from ..cells import PFAL_CELLS
from ..errors import BusizerError
from .balance import Balanced
from .dualrail import CONST

PHASES = ("PC0", "PC1", "PC2", "PC3")
PREFIX = "bz_"


def phase(stage: int) -> str:
    return PHASES[stage % 4]


def _rails(pair: tuple[str, str], inv: bool) -> tuple[str, str]:
    return (pair[1], pair[0]) if inv else pair


def _natural(s: str):
    return [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", s)]


def _decl(kind: str, items: list[str], per_line: int = 8) -> list[str]:
    return [f"  {kind} {', '.join(items[i:i + per_line])};" for i in range(0, len(items), per_line)]


def cell_counts(bal: Balanced, dual_rail_ports: bool) -> Counter:
    c = Counter()
    for i in bal.insts:
        c[names.pfal(i.cell)] += 1
    if not dual_rail_ports:
        used = {i for inst in bal.insts for i, _ in inst.ins} | {n for _, n, _ in bal.outputs}
        c["conv_1"] += sum(1 for _, s in bal.inputs if s in used)
        c["sense_1"] += sum(1 for _, n, _ in bal.outputs if n != CONST)
    for _, n, inv in bal.outputs:
        if n == CONST:
            if dual_rail_ports:
                c["tiehi_1"] += 1
                c["tielo_1"] += 1
            else:
                c["tiehi_1" if inv else "tielo_1"] += 1
    return c


def write(bal: Balanced, dual_rail_ports: bool, header: list[str]) -> str:
    ports_in = [b for b, _ in bal.inputs]
    ports_out = [b for b, _, _ in bal.outputs]
    if dual_rail_ports:
        ports_in = [p for b in ports_in for p in (b, b + "_n")]
        ports_out = [p for b in ports_out for p in (b, b + "_n")]
    ports = ports_in + ports_out + list(PHASES)
    dup = [p for p, k in Counter(ports).items() if k > 1]
    if dup:
        raise BusizerError(f"port name {dup[0]} would appear twice in the netlist (a bus bit is written "
                           "name_index, rails name and name_n, and PC0..PC3 are the power clock): rename it")
    reserved = [p for p in ports if p.startswith(PREFIX)]
    if reserved:
        raise BusizerError(f"port name {reserved[0]}: names beginning {PREFIX} are the netlist's own")

    rails: dict[int, tuple[str, str]] = {}
    for b, s in bal.inputs:
        rails[s] = (b, b + "_n") if dual_rail_ports else (f"{PREFIX}{b}_p", f"{PREFIX}{b}_p_n")
    if dual_rail_ports:
        taken = set()
        for b, n, inv in bal.outputs:
            if n == CONST:
                continue
            if n in taken or n in rails:
                raise BusizerError(f"internal: output {b} shares its net with another port")
            taken.add(n)
            rails[n] = _rails((b, b + "_n"), inv)

    # gate outputs numbered in netlist order; a buffer's net is named for
    # the signal it delays and its stage
    k_net = 0
    for inst in bal.insts:
        for n in inst.outs:
            if n not in rails and n not in bal.origin:
                rails[n] = (f"{PREFIX}n{k_net}", f"{PREFIX}n{k_net}_n")
                k_net += 1

    def net(n: int) -> tuple[str, str]:
        if n not in rails:
            src, st, j = bal.origin[n]
            base = net(src)[0]
            tag = f"{base}_s{st}" + ("" if j is None else f"_{j}")
            rails[n] = (tag, tag + "_n")
        return rails[n]

    body: list[str] = []
    used = {i for inst in bal.insts for i, _ in inst.ins} | {n for _, n, _ in bal.outputs}
    if not dual_rail_ports:
        for b, s in bal.inputs:
            if s in used:
                t, f = net(s)
                body.append(f"  {names.full('conv_1')} {PREFIX}cv_{b} (.D({b}), .Y({t}), .Y_N({f}), .PC(PC0));")
    k_gate = k_buf = 0
    for inst in bal.insts:
        spec = PFAL_CELLS[inst.cell]
        conns = []
        for pin, (n, inv) in zip(spec.inputs, inst.ins):
            t, f = _rails(net(n), inv)
            conns += [f".{pin}({t})", f".{pin}_N({f})"]
        for (y, _), n in zip(spec.outputs, inst.outs):
            t, f = net(n)
            conns += [f".{y}({t})", f".{y}_N({f})"]
        conns.append(f".PC({phase(inst.stage)})")
        if inst.buffer:
            iname = f"{PREFIX}b{k_buf}"
            k_buf += 1
        else:
            iname = f"{PREFIX}g{k_gate}"
            k_gate += 1
        body.append(f"  {names.full(names.pfal(inst.cell))} {iname} ({', '.join(conns)});")
    for b, n, inv in bal.outputs:
        if n == CONST:
            if dual_rail_ports:
                hi, lo = _rails((b, b + "_n"), not inv)
                body.append(f"  {names.full('tiehi_1')} {PREFIX}hi_{b} (.Y({hi}));")
                body.append(f"  {names.full('tielo_1')} {PREFIX}lo_{b} (.Y({lo}));")
            else:
                cell = "tiehi_1" if inv else "tielo_1"
                body.append(f"  {names.full(cell)} {PREFIX}tie_{b} (.Y({b}));")
        elif not dual_rail_ports:
            t, f = _rails(net(n), inv)
            body.append(f"  {names.full('sense_1')} {PREFIX}sn_{b} (.A({t}), .A_N({f}), .Q({b}));")

    portset = set(ports)
    wires = sorted({w for pair in rails.values() for w in pair if w not in portset}, key=_natural)
    lines = [f"// {h}" for h in header]
    lines.append(f"module {bal.name} ({', '.join(ports)});")
    lines += _decl("input", ports_in) + _decl("output", ports_out) + _decl("input", list(PHASES))
    lines += _decl("wire", wires)
    lines += body
    lines.append("endmodule")
    text = "\n".join(lines) + "\n"
    inames = [ln.split()[1] for ln in body]
    clash = [n for n, k in Counter(ports + wires + inames).items() if k > 1]
    if clash:
        raise BusizerError(f"name {clash[0]} would be both a port or net and an instance: rename the port")
    bad = [w for w in ports + wires if not re.fullmatch(r"[A-Za-z_][\w$]*", w)]
    if bad:
        raise BusizerError(f"port or net name {bad[0]} is not a plain Verilog identifier")
    return text
