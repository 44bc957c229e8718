"""R+C netlists whose node capacitance is counted once.

Magic's `extresist`, run after a coupling-capacitance extraction, adds every
coupling capacitor a second time as capacitance to the substrate on the
resistor network's subnodes (``Y.t0``, ``Y.n3``) while ext2spice keeps the
original coupling capacitors (Magic issue #550). Measured on pfal_buf_1: Y's
total capacitance is 1.67 fF in the C-only netlist and 2.93 fF in the R+C one.

The flow (signoff/magic_signoff.tcl) writes both netlists of the same
flattened cell in one Magic run; `count_once` keeps the R+C netlist's
devices, resistors and every capacitor between two named nodes (the
extraction's coupling and ground capacitors, the same values as in the
C-only netlist), and scales the subnodes' capacitors to each substrate node
so that they add up to what the C-only netlist has beyond the named node's
own capacitor: the distribution along the wire stays extresist's, the total
is the C-only extraction's. `node_totals` is what the test compares.
"""
from __future__ import annotations

import re
from collections import defaultdict

_SUB = re.compile(r"^(.+)\.[tn]\d+$")


def _value_ff(tok: str) -> float:
    if tok.endswith("f"):
        return float(tok[:-1])
    return float(tok) * 1e15


def _caps(text: str):
    """(line index, name, node a, node b, value in fF) of every C card."""
    out = []
    for i, ln in enumerate(text.splitlines()):
        if ln[:1] in "Cc" and not ln.startswith(("*",)):
            f = ln.split()
            if len(f) >= 4:
                out.append((i, f[0], f[1], f[2], _value_ff(f[3])))
    return out


def main_node(node: str, named: set[str]) -> str:
    """'Y.t3' -> 'Y', 'a_12_34.n0' -> 'a_12_34#', when that is a node of the
    C-only netlist (extresist drops the '#' of Magic's generated names)."""
    m = _SUB.match(node)
    if m:
        for base in (m.group(1), m.group(1) + "#"):
            if base in named:
                return base
    return node


def node_totals(text: str, named: set[str] | None = None) -> dict[str, float]:
    """Total capacitance on every node (fF), resistor subnodes folded into
    their named node; capacitors inside one node are not counted."""
    caps = _caps(text)
    if named is None:
        named = {n for _, _, a, b, _ in caps for n in (a, b) if not _SUB.match(n)}
        named |= {m.group(1) + "#" for _, _, a, b, _ in caps for n in (a, b)
                  if (m := _SUB.match(n)) and m.group(1) not in named}
    tot: dict[str, float] = defaultdict(float)
    for _, _, a, b, v in caps:
        a, b = main_node(a, named), main_node(b, named)
        if a != b:
            tot[a] += v
            tot[b] += v
    return dict(tot)


def canonical(text: str) -> str:
    """The netlist with its capacitor cards in one order (by what they
    connect, their two nodes in name order, and their value) and numbered in it. Magic writes them in an
    order that changes from run to run, and ngspice's last digits follow the
    card order; in one order, the same layout simulates to the same bits."""
    lines = text.splitlines()
    idx = [i for i, ln in enumerate(lines) if ln[:1] in "Cc" and len(ln.split()) >= 4]
    def card(ln: str) -> str:
        f = ln.split()      # Magic also swaps a capacitor's two nodes between runs
        return " ".join(sorted(f[1:3]) + f[3:])
    body = sorted(card(lines[i]) for i in idx)
    for n, (i, rest) in enumerate(zip(idx, body)):
        lines[i] = f"C{n} {rest}"
    return "\n".join(lines) + "\n"


def _pair(a: str, b: str) -> tuple[str, str]:
    return (a, b) if a <= b else (b, a)


def _tokens(text: str) -> list[str]:
    """Every node name on the R, C and X cards, in order."""
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in "RrCc":
            out += f[1:3]
        elif f and f[0][:1] in "Xx":
            out += [t for t in f[1:] if "=" not in t][:-1]
    return out


def count_once(rc_text: str, conly_text: str) -> str:
    """The R+C netlist with each node's capacitance equal to the C-only one's.

    Where extresist replaced a node by its resistor network entirely (no card
    names it any more), its capacitance to the substrate is spread over the
    subnodes as extresist spread it, and its coupling capacitors are put back
    on the subnode that carries the most of it."""
    conly = _caps(conly_text)
    named = {n for _, _, a, b, _ in conly for n in (a, b)}
    want: dict[tuple[str, str], float] = defaultdict(float)
    for _, _, a, b, v in conly:
        want[_pair(a, b)] += v
    caps = _caps(rc_text)
    present = set(_tokens(rc_text))
    main: dict[tuple[str, str], list] = defaultdict(list)      # named-named capacitors
    spread: dict[tuple[str, str], list] = defaultdict(list)    # subnode -> named node capacitors
    for c in caps:
        _, _, a, b, v = c
        ma, mb = main_node(a, named), main_node(b, named)
        if (a, b) == (ma, mb):
            main[_pair(a, b)].append(c)
        elif (a == ma) != (b == mb):
            sub_owner, other = (ma, b) if a != ma else (mb, a)
            spread[(sub_owner, other)].append(c)
    # a node no card names any more is represented by its most loaded subnode
    rep: dict[str, str] = {}
    load: dict[str, float] = defaultdict(float)
    for (owner, _), items in spread.items():
        for c in items:
            sub = c[2] if main_node(c[2], named) == owner and c[2] != owner else c[3]
            load[sub] += abs(c[4])
    for t in present:
        o = main_node(t, named)
        if o != t and o not in present and (o not in rep or (load[t], t) > (load[rep[o]], rep[o])):
            rep[o] = t
    lines = rc_text.splitlines()
    new_value: dict[int, float] = {}
    for (owner, other), items in spread.items():
        key = _pair(owner, other)
        m = sum(c[4] for c in main.get(key, []))
        s = sum(c[4] for c in items)
        target = want.get(key, 0.0) - m
        k = max(target, 0.0) / s if s > 0 else 0.0
        for c in items:
            new_value[c[0]] = c[4] * k
        if target < 0:
            # the named capacitor alone exceeds the C-only value: bring it down to it
            for c in main.get(key, []):
                new_value[c[0]] = c[4] * want.get(key, 0.0) / m if m else 0.0
    # named pairs without a resistor network between them: the C-only value
    spread_pairs = {_pair(o, x) for o, x in spread}
    for key, items in main.items():
        m = sum(c[4] for c in items)
        if key not in spread_pairs and m and abs(m - want.get(key, 0.0)) > 1e-9:
            for c in items:
                new_value[c[0]] = c[4] * want.get(key, 0.0) / m
    # pairs the R+C netlist lost entirely (the coupling of a replaced node)
    extra = []
    for n, key in enumerate(sorted(set(want) - set(main) - spread_pairs)):
        a, b = (x if x in present else rep.get(x) for x in key)
        if want[key] and a and b and a != b:
            extra.append(f"Cbzonce{n} {a} {b} {want[key]:.6g}f")
        elif want[key]:
            raise ValueError(f"count_once: no node of the R+C netlist stands for {key}")
    for i, v in new_value.items():
        f = lines[i].split()
        lines[i] = " ".join([f[0], f[1], f[2], f"{v:.6g}f"] + f[4:])
    if extra:
        end = max(i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
        lines[end:end] = extra
    return "\n".join(lines) + "\n"


# Resistors below this are shorted before any simulation: the two nodes become
# one, and every card on them moves to the kept node. Half of extresist's
# resistors are under 10 ohm (contacts split into parallel cuts, stubs of
# local interconnect), each in series with channels of kilo-ohms, and each
# adds a node to every Newton step of every bench. Against extresist's whole
# network, delays, transitions and dissipation stay within the 1 % that
# issue 18 allows (benchmarks/charz_options.py prints the comparison on five
# cells; the README gives its figures).
R_SHORT_OHM = 10.0


def short_small_resistors(text: str, r_min: float = R_SHORT_OHM) -> str:
    """The netlist with every resistor below r_min ohm shorted. Kept names:
    the subcircuit's ports, then a named node over a subnode ('Y' over
    'Y.t3'), then the shorter and first in name order, so that the result
    does not depend on the order of the cards. A capacitor whose two nodes
    become one is dropped (it lay inside one net); node_totals is unchanged."""
    lines = text.splitlines()
    ports: set[str] = set()
    for ln in lines:
        if ln.lower().startswith(".subckt"):
            ports |= set(ln.split()[2:])
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    def rank(n: str):
        return (n not in ports, bool(_SUB.match(n)), len(n), n)

    for ln in lines:
        f = ln.split()
        if f and f[0][:1] in "Rr" and len(f) >= 4 and float(f[3]) < r_min:
            a, b = find(f[1]), find(f[2])
            if a != b:
                keep, drop = sorted((a, b), key=rank)
                parent[drop] = keep
    out = []
    for ln in lines:
        f = ln.split()
        if f and f[0][:1] in "RrCc" and len(f) >= 4:
            if f[0][:1] in "Rr" and float(f[3]) < r_min:
                continue
            a, b = find(f[1]), find(f[2])
            if a == b:
                continue
            out.append(" ".join([f[0], a, b] + f[3:]))
        elif f and f[0][:1] in "Xx":
            k = len([t for t in f[1:] if "=" not in t])      # nodes, then the subcircuit's name
            out.append(" ".join([f[0]] + [find(t) for t in f[1:k]] + f[k:]))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"
