"""Shannon expansion to dual-rail nMOS evaluation trees (PFAL).

Chain, one step per function:

    Boolean expression --shannon()--> reduced ordered decision diagram
        --to_slx()--> switch-level expression (Hu-Smith Rule 2, with Rules 3/4
                      implied: a cofactor that is constant becomes H or L)
        --build_tree()--> networkx graph: nets are nodes, switches are edges.

Reading the switch-level expression of a pass network backwards gives the
PFAL tree: its output node is the power clock PC, its H source is the true
rail Y and its L source the false rail Y_N. Every path PC -> Y conducts
exactly when F = 1 and every path PC -> Y_N exactly when F = 0, because each
decision node has exactly one conducting branch for any input vector
(Pedram-Wu Eq. 48: the switching functions of the two branches, 0.5x and
0.5x_N, are exclusive).

Variable order: every permutation of the inputs is tried (cells have at most
three inputs per output, so at most 6 orders) and the one with the fewest
switches wins, then the shallowest stack from PC, then the declared input
order. Fewest switches means least tree capacitance on PC and on the input
rails, which is what PFAL energy scales with; depth sets the series stack
that must pass the full swing during the evaluate ramp.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import networkx as nx

from . import slx
from .algebra import H, L
from .errors import BusizerError
from .expr import Node

PC = "PC"


class TreeError(BusizerError, ValueError):
    pass


@dataclass(frozen=True)
class Bdd:
    """A decision node: ``var`` = 1 leads to ``hi``, 0 to ``lo``. Leaves are 0/1."""

    var: str
    hi: "Bdd | int"
    lo: "Bdd | int"


def shannon(f: Node, order: list[str]) -> "Bdd | int":
    """Reduced ordered decision diagram of f by Shannon expansion on ``order``."""
    unique: dict[tuple, Bdd] = {}

    def build(i: int, env: dict[str, int]):
        if i == len(order):
            return f.eval(env)
        x = order[i]
        hi = build(i + 1, {**env, x: 1})
        lo = build(i + 1, {**env, x: 0})
        if hi == lo:  # f does not depend on x here: no switch
            return hi
        key = (x, id(hi) if isinstance(hi, Bdd) else hi, id(lo) if isinstance(lo, Bdd) else lo)
        if key not in unique:
            unique[key] = Bdd(x, hi, lo)
        return unique[key]

    return build(0, {})


def bdd_nodes(b) -> list[Bdd]:
    seen: dict[int, Bdd] = {}

    def walk(n):
        if isinstance(n, Bdd) and id(n) not in seen:
            seen[id(n)] = n
            walk(n.hi)
            walk(n.lo)

    walk(b)
    return list(seen.values())


def bdd_depth(b) -> int:
    if not isinstance(b, Bdd):
        return 0
    return 1 + max(bdd_depth(b.hi), bdd_depth(b.lo))


def best_order(f: Node, inputs: list[str]) -> list[str]:
    used = [v for v in inputs if v in f.variables()]

    def cost(order):
        b = shannon(f, list(order))
        return (2 * len(bdd_nodes(b)), bdd_depth(b))

    best = min(itertools.permutations(used), key=lambda o: (cost(o), [used.index(v) for v in o]))
    return list(best)


def to_slx(b) -> slx.Expr:
    """F = F|x=1 * x # F|x=0 * !x (Hu-Smith Rule 2), constants as H / L."""
    if not isinstance(b, Bdd):
        return slx.Const(H if b else L)
    return slx.Union((slx.Sw(to_slx(b.hi), slx.Lit(b.var)),
                      slx.Sw(to_slx(b.lo), slx.Lit(b.var, True))))


def expand_sources(e: slx.Expr) -> slx.Expr:
    """Replace a variable source x by ``H * x # L * !x`` so every leaf is a constant.

    A PFAL tree has only two sources, the rails, so the papers' variable
    sources (e.g. ``!D * !A``) must become constant-source networks first.
    """
    if isinstance(e, slx.Src):
        lit = e.lit
        return slx.Union((slx.Sw(slx.Const(H), lit),
                          slx.Sw(slx.Const(L), slx.Lit(lit.name, not lit.neg))))
    if isinstance(e, slx.Sw):
        return slx.Sw(expand_sources(e.inner), e.gate)
    if isinstance(e, slx.Union):
        return slx.Union(tuple(expand_sources(t) for t in e.terms))
    return e


def build_tree(e: slx.Expr, y: str = "Y", y_n: str = "Y_N", prefix: str = "n",
               graph: nx.MultiDiGraph | None = None) -> nx.MultiDiGraph:
    """The switch network of ``e`` with its output at PC and its sources at the rails.

    Edges point from the PC side to the rail side and carry ``gate`` (the
    rail net that drives the switch, e.g. ``A_N``). Identical sub-expressions
    share one net, which is how a decision diagram's shared nodes become
    shared diffusion between the two rails.
    """
    g = graph if graph is not None else nx.MultiDiGraph()
    g.add_node(PC)
    nets: dict[slx.Expr, str] = {}
    counter = [sum(1 for n in g.nodes if str(n).startswith(prefix))]

    def net_of(x: slx.Expr) -> str:
        if isinstance(x, slx.Const):
            return y if x.value is H else y_n
        if isinstance(x, slx.Src):
            raise TreeError("variable source left in a tree; call expand_sources() first")
        if x not in nets:
            nets[x] = f"{prefix}{counter[0]}"
            counter[0] += 1
            attach(x, nets[x])
        return nets[x]

    def attach(x: slx.Expr, at: str) -> None:
        """Draw the network of x so that its value appears on net ``at``."""
        terms = x.terms if isinstance(x, slx.Union) else (x,)
        for t in terms:
            if isinstance(t, slx.Sw):
                child = net_of(t.inner)
                if not any(d.get("gate") == t.gate.rail() for d in g.get_edge_data(at, child, default={}).values()):
                    g.add_edge(at, child, gate=t.gate.rail())
            elif isinstance(t, slx.Const):
                raise TreeError(f"constant {t} wired straight to {at}: the function is constant")
            else:
                attach(t, at)

    if isinstance(e, slx.Const):
        raise TreeError("the function is constant: it needs no tree (use a tie cell)")
    attach(e, PC)
    return g


def tree_depth(g: nx.MultiDiGraph, rails: tuple[str, ...]) -> int:
    """Most switches in series from PC to a rail."""
    return max(nx.dag_longest_path_length(g.subgraph(nx.ancestors(g, r) | {r})) for r in rails)
