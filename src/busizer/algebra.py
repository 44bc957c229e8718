"""Switch-level algebra.

Two sources, kept apart on purpose because they answer different questions:

* Pedram & Wu, "A New Description of MOS Circuits at Switch-Level": binary
  switching variables (T/F with NOT/AND/OR), binary signals (0/1 with
  complement/min/max), the high- and low-threshold comparisons that turn a
  signal into a switch state (nMOS conducts on 1, pMOS on 0), the transmission
  operation ``c * alpha`` and the union ``#``.
* Hu & Smith, "Application of Multiple-Valued Switch-Level Algebra ...": the
  four-valued set V4 = {U, L, H, Z} with its connect (#) and switch (*) tables.
  These tables are what the tree evaluator runs on, because a design error
  (two sources fighting) must show up as a value, U, not as an exception.

The Pedram-Wu union of two conflicting sources is left undefined in the
paper (its Eq. 15 presumes alpha1 . alpha2 = F); here it is mapped onto the
V4 connect operation, which yields U, so both algebras share one value set:
signal 0 -> L, 1 -> H, the high-impedance Phi -> Z.
"""
from __future__ import annotations

from enum import Enum


class V4(Enum):
    U = "U"  # undetermined: a conflict, or an unknown value
    L = "L"  # logic 0
    H = "H"  # logic 1
    Z = "Z"  # high impedance

    def __str__(self) -> str:
        return self.value


U, L, H, Z = V4.U, V4.L, V4.H, V4.Z


def connect(a: V4, b: V4) -> V4:
    """Hu-Smith Table 1: C = A # B, two signals wired together."""
    if a is Z:
        return b
    if b is Z:
        return a
    if a is b and a is not U:
        return a
    return U


def switch(din: V4, g: V4) -> V4:
    """Hu-Smith Table 2: Dout = Din * G, an nMOS pass transistor.

    A gate at L cuts the switch off (Z whatever passes); a gate that is U or Z
    (floating) leaves the switch state unknown, so the output is U.
    """
    if g is L:
        return Z
    if g is H:
        return din
    return U


def switch_p(din: V4, g: V4) -> V4:
    """Hu-Smith's negative switch operation (pMOS): Din *~ G = Din * not(G)."""
    return switch(din, v4_not(g))


def v4_not(a: V4) -> V4:
    return {L: H, H: L}.get(a, U)


def connect_all(values) -> V4:
    out = Z
    for v in values:
        out = connect(out, v)
    return out


# --- Pedram-Wu: switching variables and binary signals -----------------------

class Sw(Enum):
    """A switching variable: the on (T) / off (F) state of a switch."""

    T = "T"
    F = "F"

    def __invert__(self) -> "Sw":  # NOT, Eq. (1)
        return Sw.F if self is Sw.T else Sw.T

    def __and__(self, o: "Sw") -> "Sw":  # AND, Eq. (2)
        return Sw.T if (self is Sw.T and o is Sw.T) else Sw.F

    def __or__(self, o: "Sw") -> "Sw":  # OR, Eq. (3)
        return Sw.F if (self is Sw.F and o is Sw.F) else Sw.T


T, F = Sw.T, Sw.F

# Binary signals are the ints 0 and 1; Phi (high impedance) is Z.
PHI = Z


def complement(x: int) -> int:  # Eq. (4)
    return 1 - x


def minimum(x: int, y: int) -> int:  # Eq. (5), the "AND gate"
    return 1 if (x == 1 and y == 1) else 0


def maximum(x: int, y: int) -> int:  # Eq. (6), the "OR gate"
    return 0 if (x == 0 and y == 0) else 1


def high_threshold(x: int) -> Sw:
    """Eq. (7), written 0.5x: the nMOS switch state, on when the gate is 1."""
    if x not in (0, 1):
        raise ValueError("threshold comparison of a non-binary signal is not allowed")
    return T if x == 1 else F


def low_threshold(x: int) -> Sw:
    """Eq. (8), written x0.5: the pMOS switch state, on when the gate is 0."""
    if x not in (0, 1):
        raise ValueError("threshold comparison of a non-binary signal is not allowed")
    return T if x == 0 else F


def signal(c) -> V4:
    """A binary signal (0/1), or an already four-valued one, as a V4 value."""
    if isinstance(c, V4):
        return c
    return {0: L, 1: H}[c]


def transmit(c, alpha: Sw) -> V4:
    """Eq. (14): c * alpha is c when the switch is on, Phi when off."""
    return signal(c) if alpha is T else PHI


def union(a, b) -> V4:
    """Eq. (15): joining two transmission branches (conflict -> U, see module doc)."""
    return connect(signal(a), signal(b))
