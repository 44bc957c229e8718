"""Stage assignment, path balancing and fan-out trees.

A PFAL gate evaluates while its drivers hold, so every input of a gate at
stage k must come from stage k-1: a signal made at stage L and read at
stage L+d needs d-1 buffers between. Static inputs enter at stage 0
(conv on PC0); every output leaves at stage D, the same for all, so that
each output's latency is the same number of periods.

1. Stages: the depth D is the longest path (the fewest stages the network
   allows); within it each gate's stage is chosen by an integer program
   that minimises the buffers, counted as one chain per signal (the
   buffer chain of a signal is shared by all its readers: a reader at
   stage j taps the chain at j-1). The constraints are differences of
   stage numbers, so the LP optimum is integral (solved as a MILP anyway).
2. Fan-out: each dual-rail output drives at most FANOUT_MAX inputs. A
   signal with more readers gets a tree: nodes at each stage after the
   source, as few as hold the readers and the next stage's nodes. When
   the source itself cannot hold its readers and first nodes, the readers
   nearest to it move outward a stage at a time (those with the most slack
   first) until the tree fits, and step 1 is solved again with them there.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import coo_matrix

from ..errors import BusizerError
from .dualrail import CONST, Gate, Network

# Inputs one dual-rail output may drive. The Liberty's heavier load point is
# the load stage (one buf input, 1.8 fF a rail) plus 10 fF a rail, tabled at
# tt and ff: four inputs of buf, and2, or2, mux2, ao21 (1.3-2.0 fF a rail,
# datasheets) and their wire fit under it; four of the larger ones (xor2 B,
# xor3, maj3 B, sense: 2.7-3.5 fF) reach it or go a little above, and a fa's
# B and CIN (5.4-7.2 fF) weigh like two to four: the limit counts inputs and
# does not model that. At ss most cells are tabled at the load stage alone,
# so any fan-out above one is beyond what ss promises.
FANOUT_MAX = 4


@dataclass
class Inst:
    """One placed PFAL cell: a gate of the network or an inserted buffer."""
    cell: str
    stage: int
    ins: list[tuple[int, bool]]      # (dual-rail net, read inverted) per input pin
    outs: list[int]                   # dual-rail nets
    buffer: bool = False


@dataclass
class Balanced:
    name: str
    depth: int                                   # stage of every output (conv = 0)
    inputs: list[tuple[str, int]]                # port bit, net (stage 0)
    outputs: list[tuple[str, int, bool]]         # port bit, net at stage depth or CONST, inverted
    insts: list[Inst]
    fanout_max: int
    buffers: int
    buffers_shared_asap: int                     # ASAP stages, one chain per signal, no fan-out limit
    buffers_full: int                            # ASAP stages, every edge padded alone
    moved: int = 0                               # readers moved a stage later for the fan-out limit
    stats: dict = field(default_factory=dict)
    origin: dict = field(default_factory=dict)   # buffer net -> (signal it delays, stage, index in stage)

    @property
    def latency_periods(self) -> int:
        """Periods from the PC0 edge that samples a vector to the PC0 edge
        after which the sense latches hold its result: stage D evaluates
        D quarter periods after stage 0, and the latches hold from then
        until the next PC0 edge."""
        return self.depth // 4 + 1


def _consumers(net: Network, gates: list[Gate]):
    """signal -> list of (reader, weight key); reader = ('g', gate, pin) or ('o', output)."""
    cons: dict[int, list] = {}
    for gi, g in enumerate(gates):
        for p, (s, _) in enumerate(g.ins):
            if s != CONST:
                cons.setdefault(s, []).append(("g", gi, p))
    for oi, (_, (s, _)) in enumerate(net.outputs):
        if s != CONST:
            cons.setdefault(s, []).append(("o", oi))
    return cons


def _asap(gates, producer, weight, out_edges):
    lv = []
    for gi, g in enumerate(gates):
        lvl = 0
        for p, (s, _) in enumerate(g.ins):
            if s == CONST:
                continue
            src = producer.get(s)
            ls = 0 if src is None else lv[src]
            lvl = max(lvl, ls + weight.get(("g", gi, p), 1))
        if lvl == 0:
            raise BusizerError(f"internal: gate {gi} ({g.cell}) reads only constants")
        lv.append(lvl)
    top = 0
    for oi, s in out_edges:
        src = producer.get(s)
        top = max(top, (0 if src is None else lv[src]) + weight.get(("o", oi), 1))
    return lv, top


def _alap(gates, producer, cons, weight, top):
    al = [top - 1] * len(gates)
    for gi in range(len(gates) - 1, -1, -1):
        g = gates[gi]
        best = top - 1
        for s in g.outs:
            for r in cons.get(s, []):
                if r[0] == "g":
                    best = min(best, al[r[1]] - weight.get(r, 1))
                else:
                    best = min(best, top - weight.get(r, 1))
        al[gi] = best
    return al


def _solve(gates, producer, cons, weight, top):
    """Stages minimising one shared chain per signal, outputs read at `top`."""
    ng = len(gates)
    sigs = sorted(cons)
    col = {s: ng + k for k, s in enumerate(sigs)}
    nv = ng + len(sigs)
    rows, cols, vals, lb, ub = [], [], [], [], []
    lo = np.ones(nv)
    hi = np.full(nv, float(top - 1))
    for s in sigs:
        lo[col[s]] = 0
        hi[col[s]] = top
    r = 0

    def row(entries, lower, upper):
        nonlocal r
        for c, v in entries:
            rows.append(r)
            cols.append(c)
            vals.append(v)
        lb.append(lower)
        ub.append(upper)
        r += 1

    for s in sigs:
        src = producer.get(s)
        for rd in cons[s]:
            w = weight.get(rd, 1)
            if rd[0] == "g":
                gi = rd[1]
                if src is None:
                    lo[gi] = max(lo[gi], w)
                else:
                    row([(gi, 1), (src, -1)], w, np.inf)          # l_g - l_src >= w
                row([(col[s], 1), (gi, -1)], 0, np.inf)           # M_s >= l_g
            else:
                if src is not None:
                    hi[src] = min(hi[src], top - w)                # l_src <= top - w
                lo[col[s]] = top                                   # M_s >= top
    c = np.zeros(nv)
    for s in sigs:
        c[col[s]] += 1
        if producer.get(s) is not None:
            c[producer[s]] -= 1
    if np.any(lo > hi):
        raise BusizerError("internal: stage bounds are contradictory")
    cons_ = [LinearConstraint(coo_matrix((vals, (rows, cols)), shape=(r, nv)).tocsr(), lb, ub)] if r else []
    res = milp(c, constraints=cons_, integrality=np.ones(nv), bounds=Bounds(lo, hi))
    if res.status != 0:
        raise BusizerError(f"internal: stage assignment failed: {res.message}")
    x = np.rint(res.x).astype(int)
    return [int(v) for v in x[:ng]]


def _level_of(s, producer, lv):
    src = producer.get(s)
    return 0 if src is None else lv[src]


def _reader_level(rd, lv, top):
    return lv[rd[1]] if rd[0] == "g" else top


def _tree_nodes(offsets: dict[int, int], m: int, f: int) -> dict[int, int]:
    """Nodes needed at each offset 1..m-1 below the source for reader
    loads `offsets` (offset -> load), fewest first from the far end."""
    n = {m: 0}
    for e in range(m - 1, 0, -1):
        n[e] = math.ceil((offsets.get(e + 1, 0) + n[e + 1]) / f)
    return n


def _fits(off: dict, load: dict, f: int) -> bool:
    """Can the source itself drive what its readers at these offsets need?"""
    offs: dict[int, int] = {}
    for rd, o in off.items():
        offs[o] = offs.get(o, 0) + load[rd]
    n = _tree_nodes(offs, max(offs), f)
    return offs.get(1, 0) + n.get(1, 0) <= f


def balance(net: Network, dual_rail_ports: bool = False, fanout_max: int = FANOUT_MAX) -> Balanced:
    gates = list(net.gates)
    outputs = list(net.outputs)
    if dual_rail_ports:
        # a dual-rail output port is a net of its own: a second port of the
        # same signal reads it through a buffer of its own
        seen: set[int] = set()
        for oi, (bit, (s, inv)) in enumerate(outputs):
            if s == CONST:
                continue
            if s in seen:
                t = net.new_signal()
                gates.append(Gate("buf", [(s, False)], [t]))
                outputs[oi] = (bit, (t, inv))
            seen.add(s)
    work = Network(net.name, net.inputs, outputs, gates, net.nsig)
    producer = {s: gi for gi, g in enumerate(gates) for s in g.outs}
    cons = _consumers(work, gates)
    # a port needs a net of its own: it fills a whole node of the tree
    load = {rd: (fanout_max if (rd[0] == "o" and dual_rail_ports) else 1) for rs in cons.values() for rd in rs}
    out_edges = [(oi, s) for oi, (_, (s, _)) in enumerate(outputs) if s != CONST]
    weight: dict = {}
    lv0, top0 = _asap(gates, producer, weight, out_edges)
    min_top = 2 if (dual_rail_ports and out_edges) else 1   # a dual-rail port is never the input port itself
    top0 = max(top0, min_top)

    # baselines on the ASAP stages, fan-out unlimited
    full = shared = 0
    for s, rs in cons.items():
        ls = _level_of(s, producer, lv0)
        d = [_reader_level(rd, lv0, top0) - ls - 1 for rd in rs]
        full += sum(d)
        shared += max(d)

    moved: set = set()
    while True:
        _, top_w = _asap(gates, producer, weight, out_edges)
        top = max(top_w, min_top)
        lv = _solve(gates, producer, cons, weight, top)
        al = _alap(gates, producer, cons, weight, top)
        fixes = {}
        for s in sorted(cons):
            ls = _level_of(s, producer, lv)
            off = {rd: _reader_level(rd, lv, top) - ls for rd in cons[s]}
            if _fits(off, load, fanout_max):
                continue
            # push the innermost readers outward, most slack first (an
            # output has none: it goes last), until the tree fits under
            # the source; the stages are then solved again with them there
            def key(rd):
                return (off[rd], -(al[rd[1]] - lv[rd[1]]) if rd[0] == "g" else 1, rd)
            while not _fits(off, load, fanout_max):
                rd = min(cons[s], key=key)
                off[rd] += 1
                fixes[rd] = max(fixes.get(rd, 1), off[rd], weight.get(rd, 1))
        if not fixes:
            break
        weight.update(fixes)
        moved.update(fixes)

    # build the trees
    nid = work.nsig
    gate_inst = []
    for gi, g in enumerate(gates):
        gate_inst.append(Inst(g.cell, lv[gi], [None] * len(g.ins), list(g.outs)))
    out_net: list = [None] * len(outputs)
    buffers = 0
    bufs: list[Inst] = []
    origin: dict = {}
    for s in sorted(cons):
        ls = _level_of(s, producer, lv)
        by_off: dict[int, list] = {}
        for rd in cons[s]:
            by_off.setdefault(_reader_level(rd, lv, top) - ls, []).append(rd)
        offs = {o: sum(load[rd] for rd in rds) for o, rds in by_off.items()}
        m = max(offs)
        n = _tree_nodes(offs, m, fanout_max)
        nodes = {0: [s]}
        for e in range(1, m):
            nodes[e] = []
            for j in range(n[e]):
                nodes[e].append(nid)
                origin[nid] = (s, ls + e, j if n[e] > 1 else None)
                nid += 1
        for e in range(0, m):
            parents = nodes[e]
            room = [fanout_max] * len(parents)
            heavy = [rd for rd in by_off.get(e + 1, []) if load[rd] > 1]
            light = [("b", c) for c in nodes.get(e + 1, [])] + \
                    [rd for rd in by_off.get(e + 1, []) if load[rd] == 1]
            assign = []
            for rd in heavy:
                k = next(i for i, r_ in enumerate(room) if r_ == fanout_max)
                room[k] = 0
                assign.append((rd, parents[k]))
            for it in light:
                k = max(range(len(parents)), key=lambda i: (room[i], -i))
                if room[k] <= 0:
                    raise BusizerError(f"internal: fan-out tree of signal {s} does not fit")
                room[k] -= 1
                assign.append((it, parents[k]))
            for it, par in assign:
                if it[0] == "b":
                    bufs.append(Inst("buf", ls + e + 1, [(par, False)], [it[1]], buffer=True))
                    buffers += 1
                elif it[0] == "g":
                    gi, p = it[1], it[2]
                    gate_inst[gi].ins[p] = (par, gates[gi].ins[p][1])
                else:
                    oi = it[1]
                    out_net[oi] = (par, outputs[oi][1][1])
    if any(i is None for gi in gate_inst for i in gi.ins):
        raise BusizerError("internal: a gate input was left unconnected (constants are folded before this)")
    extra_port_bufs = len(gates) - len(net.gates)
    for gi in range(len(net.gates), len(gates)):
        gate_inst[gi].buffer = True
    insts = sorted(gate_inst + bufs, key=lambda i: i.stage)   # stable: gates before buffers in a stage
    outs = []
    for oi, (bit, (s, inv)) in enumerate(outputs):
        if s == CONST:
            outs.append((bit, CONST, inv))
        else:
            par, pinv = out_net[oi]
            outs.append((bit, par, pinv))
    return Balanced(net.name, top - 1, list(net.inputs), outs, insts, fanout_max,
                    buffers + extra_port_bufs, shared + extra_port_bufs, full + extra_port_bufs, len(moved),
                    {"depth_asap": top0 - 1}, origin)
