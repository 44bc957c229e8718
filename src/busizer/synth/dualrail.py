"""Dual-rail logic: literals, the gate network, and matching a Boolean
function onto one PFAL cell with its rails swapped where needed.

A dual-rail signal is a pair of nets (true rail, false rail); its
complement is the same pair read the other way round. So a literal
(signal, inverted) costs nothing to invert, and a cell input or output can
be inverted by exchanging its two rails. Every function that is one
library cell up to inverted inputs and output is one stage.

The cells' functions come from ``busizer.cells.PFAL_CELLS`` (the one place
they are written); truth tables are ints, bit ``sum(x_i << i)`` holding
the value for inputs ``x_0, x_1, ...``.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from functools import lru_cache

from ..cells import PFAL_CELLS
from ..expr import parse

Lit = tuple[int, bool]          # (signal id, inverted)
CONST = 0                       # signal 0 is the constant 0; (CONST, True) is 1
ZERO: Lit = (CONST, False)
ONE: Lit = (CONST, True)

# Cells a single-output function may land on; fa is two of them in one
# cell and is only used where the arithmetic asks for it (see yosys.py).
SINGLE = ("buf", "and2", "or2", "xor2", "mux2", "ao21", "maj3", "xor3")


def neg(lit: Lit, flip: bool = True) -> Lit:
    return (lit[0], lit[1] ^ flip)


@lru_cache(maxsize=None)
def cell_tables(cell: str) -> tuple[tuple[str, ...], tuple[int, ...]]:
    """(input pins, one truth table per output) of a PFAL cell."""
    spec = PFAL_CELLS[cell]
    n = len(spec.inputs)
    tabs = []
    for _, text in spec.outputs:
        f = parse(text)
        tt = 0
        for row in range(1 << n):
            env = {p: (row >> i) & 1 for i, p in enumerate(spec.inputs)}
            tt |= f.eval(env) << row
        tabs.append(tt)
    return spec.inputs, tuple(tabs)


def table_of(fn, n: int) -> int:
    """Truth table of a Python function of n bits."""
    return sum(fn(*[(row >> i) & 1 for i in range(n)]) << row for row in range(1 << n))


@dataclass(frozen=True)
class Match:
    cell: str
    pins: tuple[int, ...]        # pins[j]: which function variable drives cell pin j
    pin_neg: tuple[bool, ...]    # that pin reads the variable inverted
    out_neg: bool                # the function is the cell's Y_N


@lru_cache(maxsize=None)
def _matches() -> dict[tuple[int, int], Match]:
    """Every (n, truth table) a single-output cell gives, with any pin
    permutation, inverted pins and inverted output. The first cell in
    SINGLE order and the fewest inversions win, so that an OR reads as or2
    and not as an and2 with every rail swapped."""
    table: dict[tuple[int, int], tuple[int, Match]] = {}
    for cell in SINGLE:
        pins, (tt,) = cell_tables(cell)
        n = len(pins)
        for perm in itertools.permutations(range(n)):
            for negs in itertools.product((False, True), repeat=n):
                for out_neg in (False, True):
                    # f(x) = cell(pin j <- x[perm[j]] ^ negs[j]) ^ out_neg
                    f = 0
                    for row in range(1 << n):
                        x = [(row >> i) & 1 for i in range(n)]
                        cr = sum((x[perm[j]] ^ negs[j]) << j for j in range(n))
                        f |= (((tt >> cr) & 1) ^ out_neg) << row
                    cost = sum(negs) + out_neg
                    key = (n, f)
                    if key not in table or cost < table[key][0]:
                        table[key] = (cost, Match(cell, perm, negs, out_neg))
    return {k: m for k, (_, m) in table.items()}


def match(n: int, tt: int) -> Match | None:
    return _matches().get((n, tt))


def _cofactor(tt: int, n: int, i: int, v: int) -> int:
    """Truth table over n-1 variables with variable i fixed to v."""
    out = 0
    k = 0
    for row in range(1 << n):
        if (row >> i) & 1 == v:
            out |= ((tt >> row) & 1) << k
            k += 1
    return out


def _depends(tt: int, n: int, i: int) -> bool:
    return _cofactor(tt, n, i, 0) != _cofactor(tt, n, i, 1)


def reduce(tt: int, lits: list[Lit]) -> tuple[int, list[Lit]]:
    """Fold constants, merge inputs that are the same signal (either
    polarity) and drop inputs the function does not depend on. The result
    reads only distinct, non-constant signals, each made positive (the
    polarity moves into the table)."""
    lits = list(lits)
    n = len(lits)
    # make every literal positive
    for i, (s, inv) in enumerate(lits):
        if inv:
            tt = sum(((tt >> (row ^ (1 << i))) & 1) << row for row in range(1 << n))
            lits[i] = (s, False)
    i = 0
    while i < n:
        s = lits[i][0]
        if s == CONST:
            tt = _cofactor(tt, n, i, 0)
            del lits[i]
            n -= 1
            continue
        j = next((j for j in range(i) if lits[j][0] == s), None)
        if j is not None:       # x_i is x_j (j < i): read bit i from bit j
            out = 0
            for r in range(1 << (n - 1)):
                low, high = r & ((1 << i) - 1), r >> i
                row = low | (((r >> j) & 1) << i) | (high << (i + 1))
                out |= ((tt >> row) & 1) << r
            tt = out
            del lits[i]
            n -= 1
            continue
        i += 1
    i = 0
    while i < n:
        if not _depends(tt, n, i):
            tt = _cofactor(tt, n, i, 0)
            del lits[i]
            n -= 1
        else:
            i += 1
    return tt, lits


@dataclass
class Gate:
    cell: str                   # PFAL base name: 'and2', 'fa', 'buf', ...
    ins: list[Lit]              # in the cell's pin order
    outs: list[int]             # signal ids, in the cell's output order


@dataclass
class Network:
    """A dual-rail gate network: every gate is one PFAL cell (one stage)."""
    name: str
    inputs: list[tuple[str, int]] = field(default_factory=list)   # port bit, signal
    outputs: list[tuple[str, Lit]] = field(default_factory=list)  # port bit, literal
    gates: list[Gate] = field(default_factory=list)
    nsig: int = 1               # signal 0 is CONST

    def new_signal(self) -> int:
        self.nsig += 1
        return self.nsig - 1

    def function(self, tt: int, lits: list[Lit]) -> Lit:
        """The literal computing tt over lits: a constant, an existing
        literal, or the output of one new single-output gate."""
        tt, lits = reduce(tt, lits)
        n = len(lits)
        if n == 0:
            return ONE if tt & 1 else ZERO
        if n == 1:
            return (lits[0][0], tt == 0b01)
        m = match(n, tt)
        if m is None:
            raise ValueError(f"no PFAL cell computes truth table {tt:#x} of {n} inputs")
        s = self.new_signal()
        self.gates.append(Gate(m.cell, [(lits[m.pins[j]][0], m.pin_neg[j]) for j in range(n)], [s]))
        return (s, m.out_neg)

    def full_adder(self, a: Lit, b: Lit, c: Lit, want_sum: bool, want_carry: bool) -> tuple[Lit, Lit]:
        """(SUM, COUT) of three literals: one fa cell when all three are
        distinct signals and both outputs are used, else what is left of
        xor3 / maj3 after folding."""
        _, (t_sum, t_cout) = cell_tables("fa")
        distinct = len({a[0], b[0], c[0]}) == 3 and CONST not in (a[0], b[0], c[0])
        if distinct and want_sum and want_carry:
            s, co = self.new_signal(), self.new_signal()
            self.gates.append(Gate("fa", [a, b, c], [s, co]))
            return (s, False), (co, False)
        sum_ = self.function(t_sum, [a, b, c]) if want_sum else ZERO
        cout = self.function(t_cout, [a, b, c]) if want_carry else ZERO
        return sum_, cout

    def drivers(self) -> dict[int, Gate]:
        return {s: g for g in self.gates for s in g.outs}

    def prune(self) -> None:
        """Drop gates no output depends on (gates are kept in their order)."""
        drv = self.drivers()
        live: set[int] = set()
        stack = [lit[0] for _, lit in self.outputs]
        while stack:
            s = stack.pop()
            if s in live or s not in drv:
                continue
            live.add(s)
            stack += [lit[0] for lit in drv[s].ins]
        self.gates = [g for g in self.gates if any(s in live for s in g.outs)]
