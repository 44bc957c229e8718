"""Switch-level evaluation of a transistor circuit on the V4 value set.

Each nfet is the Hu-Smith switch ``Din * G``, each pfet the negative switch
``Din *~ G``; nets joined by conducting switches take the connect (#) of
everything that reaches them. Supplies and inputs are fixed sources.

A PFAL gate needs one piece of timing that a static switch network does not
have: at the start of the evaluate ramp both rails sit at L (left there by
reset) and both pFETs are on, so a plain fixed point would charge both rails.
What decides the race in silicon is the tree, which conducts from the first
millivolts of PC while the latch only amplifies. So evaluation runs in two
steps: (1) only switches not gated by the rails (the tree) act, nets they
leave floating keep their stored charge (static logic inside the cell,
such as an input inverter, settles here too); (2) the whole circuit, latch
included, is iterated from that state to a fixed point. A net that still
changes after many rounds is reported U.
"""
from __future__ import annotations

import itertools

from . import algebra as al
from .algebra import H, L, U, V4, Z
from .netlist import Circuit

SUPPLIES = {"VPWR": H, "VPB": H, "VGND": L, "VNB": L}


def _network(c: Circuit, fixed: dict[str, V4], gate_val, active) -> dict[str, V4]:
    """Fixed point of net values for given switch gate values (monotone: Z < L,H < U)."""
    val = {n: fixed.get(n, Z) for n in c.nets()}
    devs = [d for d in c.devices if active(d)]
    changed = True
    while changed:
        changed = False
        for n in val:
            if n in fixed:
                continue
            v = Z
            for d in devs:
                g = gate_val(d.g)
                sw = al.switch_p if d.is_pmos else al.switch
                if d.d == n:
                    v = al.connect(v, sw(val[d.s], g))
                if d.s == n:
                    v = al.connect(v, sw(val[d.d], g))
            if v is not val[n]:
                new = al.connect(val[n], v)  # values only rise: the loop ends
                if new is not val[n]:
                    val[n] = new
                    changed = True
    return val


def settle(c: Circuit, inputs: dict[str, V4], pc: V4, stored: dict[str, V4],
           latch_gates: frozenset[str] = frozenset(), rounds: int = 16) -> dict[str, V4]:
    """Net values of c with PC at ``pc`` and inputs applied, from ``stored``.

    ``latch_gates`` are the PFAL rails: switches they gate (the latch) wait
    until everything else, the tree and any static logic, has settled.
    """
    fixed = {**SUPPLIES, **inputs, "PC": pc}
    state = dict(stored)
    for stage in (lambda d: d.g not in latch_gates, lambda d: True):
        base = state
        for _ in range(rounds):
            cur = state
            val = _network(c, fixed, lambda g: fixed.get(g, cur.get(g, U)), stage)
            # a floating net keeps the charge it had when this stage began
            # (not a value seen in an earlier round, which may be a transient)
            nxt = {n: (base.get(n, Z) if v is Z else v) for n, v in val.items()}
            if nxt == cur:
                break
            state = nxt
        else:
            return {n: (v if v == cur.get(n) else U) for n, v in state.items()}
    return state


def dual_rail_inputs(names, bits) -> dict[str, V4]:
    out = {}
    for n, b in zip(names, bits):
        v = al.signal(b)
        out[n], out[n + "_N"] = v, al.v4_not(v)
    return out


def evaluate_cycle(c: Circuit, inputs: dict[str, V4], outputs: list[str]):
    """Evaluate/hold (PC = H) from reset, then reset (PC = L). Rail values of each."""
    rails = [r for y in outputs for r in (y, y + "_N")]
    reset0 = {r: L for r in rails}
    hold = settle(c, inputs, H, reset0, frozenset(rails))
    reset = settle(c, inputs, L, hold, frozenset(rails))
    return {r: hold[r] for r in rails}, {r: reset[r] for r in rails}


def truth_table(c: Circuit, input_names: list[str], outputs: list[str], values=(L, H)):
    """For every vector (each input from ``values``): the hold and reset rail values.

    ``values=(U, L, H, Z)`` walks all of V4; an input x at value v drives x = v
    and x_N = NOT v (U and Z stay U).
    """
    rows = []
    for vec in itertools.product(values, repeat=len(input_names)):
        ins = {}
        for n, v in zip(input_names, vec):
            ins[n], ins[n + "_N"] = v, (al.v4_not(v) if v in (L, H) else v)
        hold, reset = evaluate_cycle(c, ins, outputs)
        rows.append((vec, hold, reset))
    return rows


def faults(c: Circuit, input_names: list[str], functions) -> list[str]:
    """Every valid dual-rail vector on which a rail is wrong, named.

    ``functions`` is a list of (output, expr.Node). Wanted: in hold Y = F and
    Y_N = NOT F with no U and no Z; in reset both rails L.
    """
    outs = [y for y, _ in functions]
    msgs = []
    for vec, hold, reset in truth_table(c, input_names, outs):
        bits = [1 if v is H else 0 for v in vec]
        env = dict(zip(input_names, bits))
        where = " ".join(f"{n}={b}" for n, b in env.items())
        for y, f in functions:
            want = H if f.eval(env) else L
            got = (hold[y], hold[y + "_N"])
            if got != (want, al.v4_not(want)):
                msgs.append(f"{where}: hold {y}={got[0]} {y}_N={got[1]}, want {want} {al.v4_not(want)}")
            if (reset[y], reset[y + "_N"]) != (L, L):
                msgs.append(f"{where}: reset {y}={reset[y]} {y}_N={reset[y + '_N']}, want L L")
    return msgs
