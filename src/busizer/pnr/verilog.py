"""Flat structural Verilog: read (our demo blocks and OpenROAD's write_verilog)
and turn into a SPICE reference for LVS.

Only what a gate-level netlist needs: one module, scalar ports and wires,
named-port instances. Anything else (buses, assigns, expressions) is an error,
so that a netlist this reader does not understand is never half-read.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import names
from ..errors import BusizerError
from ..netlist import Circuit


@dataclass
class Instance:
    name: str
    cell: str
    conns: dict[str, str]


@dataclass
class Module:
    name: str
    ports: list[str]
    directions: dict[str, str] = field(default_factory=dict)
    wires: set[str] = field(default_factory=set)
    instances: list[Instance] = field(default_factory=list)


_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"


def _clean(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)   # attributes
    return text


def _name(tok: str) -> str:
    tok = tok.strip()
    return tok[1:] if tok.startswith("\\") else tok


def parse_verilog(text: str) -> Module:
    text = _clean(text)
    mods = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1:
        raise BusizerError(f"expected exactly one module, found {len(mods)}")
    body = mods[0]
    stmts = [s.strip() for s in body.split(";")]
    head = stmts.pop(0)
    m = re.match(rf"\s*({_ID})\s*(?:\((.*)\))?\s*$", head, flags=re.S)
    if not m:
        raise BusizerError(f"cannot read module header: {head[:80]!r}")
    mod = Module(_name(m.group(1)), [_name(p) for p in (m.group(2) or "").split(",") if p.strip()])
    for s in stmts:
        if not s:
            continue
        kw = s.split(None, 1)[0]
        if kw in ("input", "output", "inout", "wire"):
            rest = s[len(kw):]
            if "[" in rest:
                raise BusizerError(f"buses are not supported: {s[:80]!r}")
            names = [_name(n) for n in rest.split(",") if n.strip()]
            if kw == "wire":
                mod.wires.update(names)
            else:
                for n in names:
                    mod.directions[n] = kw
            continue
        if kw in ("assign", "always", "initial", "reg", "parameter", "supply0", "supply1"):
            raise BusizerError(f"unsupported statement: {s[:80]!r}")
        im = re.match(rf"({_ID})\s+({_ID})\s*\((.*)\)\s*$", s, flags=re.S)
        if not im:
            raise BusizerError(f"cannot read statement: {s[:80]!r}")
        conns = {}
        for pm in re.finditer(rf"\.({_ID})\s*\(\s*({_ID})?\s*\)", im.group(3)):
            if pm.group(2):
                conns[_name(pm.group(1))] = _name(pm.group(2))
        leftover = re.sub(rf"\.({_ID})\s*\(\s*({_ID})?\s*\)", "", im.group(3)).replace(",", "").strip()
        if leftover:
            raise BusizerError(f"cannot read connections of {im.group(2)}: {leftover[:80]!r}")
        mod.instances.append(Instance(_name(im.group(2)), _name(im.group(1)), conns))
    return mod


def read_verilog(path) -> Module:
    return parse_verilog(Path(path).read_text())


def resolve_aliases(mod: Module) -> Module:
    """Instances of NAND2 and its kin become their drawn base cell with the
    output rails exchanged (busizer.cells.COMPLEMENTS)."""
    from ..cells import COMPLEMENTS
    insts = []
    for i in mod.instances:
        bd = names.pfal_base(i.cell)
        if bd and bd[0] in COMPLEMENTS:
            conns = {}
            for pin, net in i.conns.items():
                if pin in ("Y", "Y_N"):
                    pin = "Y_N" if pin == "Y" else "Y"
                conns[pin] = net
            i = Instance(i.name, names.full(names.pfal(COMPLEMENTS[bd[0]], bd[1])), conns)
        insts.append(i)
    return Module(mod.name, list(mod.ports), dict(mod.directions), set(mod.wires), insts)


def module_verilog(mod: Module) -> str:
    """A flat structural netlist of the module (what OpenROAD reads)."""
    lines = [f"module {mod.name} ({', '.join(mod.ports)});"]
    for p in mod.ports:
        lines.append(f"  {mod.directions.get(p, 'inout')} {p};")
    for w in sorted(mod.wires - set(mod.ports)):
        lines.append(f"  wire {w};")
    for i in mod.instances:
        conns = ", ".join(f".{k}({v})" for k, v in i.conns.items())
        lines.append(f"  {i.cell} {i.name} ({conns});")
    return "\n".join(lines + ["endmodule", ""])


# power pins not in a logical netlist: tied as the flow's global connections
GLOBAL_CONNECT = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def spice_reference(mod: Module, circuits: dict[str, Circuit], supplies=("VPWR", "VGND")) -> str:
    """The module as a SPICE subcircuit over the cells' circuits.

    Ports: the module's ports, plus VPWR/VGND if the module does not list them.
    Power pins an instance does not connect follow GLOBAL_CONNECT; any other
    unconnected pin gets its own net."""
    ports = list(mod.ports) + [s for s in supplies if s not in mod.ports]
    lines = [f".subckt {mod.name} {' '.join(ports)}"]
    for inst in mod.instances:
        if inst.cell not in circuits:
            raise BusizerError(f"{inst.name}: no circuit for cell {inst.cell}")
        c = circuits[inst.cell]
        bad = set(inst.conns) - set(c.ports)
        if bad:
            raise BusizerError(f"{inst.name} ({inst.cell}): unknown pins {sorted(bad)}")
        nets = []
        for p in c.ports:
            if p in inst.conns:
                nets.append(inst.conns[p])
            elif p in GLOBAL_CONNECT:
                nets.append(GLOBAL_CONNECT[p])
            else:
                nets.append(f"{inst.name}__{p}__nc")
        lines.append(f"X{inst.name} {' '.join(nets)} {c.name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def logical_connections(mod: Module, physical: set[str]) -> dict[tuple[str, str], str]:
    """(instance, pin) -> net for the logic cells (not taps/fillers/decaps),
    power pins left out: used to check the routed netlist against the input."""
    out = {}
    for inst in mod.instances:
        if inst.cell in physical:
            continue
        for p, n in inst.conns.items():
            if p in GLOBAL_CONNECT:
                continue
            out[(inst.name, p)] = n
    return out
