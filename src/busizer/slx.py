"""Switch-level expressions in the papers' notation.

``F_s = L * !C # [H * B # (!D * !A # D * A) * !B] * C`` (Hu & Smith, Ex. 1):
``*`` is the switch (transmission) operation, binding tighter than ``#``,
the connect (union) operation. Left of a ``*`` stands what is passed (the
constants H and L, an input literal, or a bracketed sub-network); right of
it the literal that gates the switch. ``(x * a) * b`` is a series chain
whose switch gated by ``b`` sits nearest the output (Pedram-Wu Eq. 17 read
with position kept, as their Section 3 asks).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import algebra as al
from .algebra import V4
from .errors import BusizerError


class SlxError(BusizerError):
    pass


@dataclass(frozen=True)
class Lit:
    """An input literal: the variable, or its complement when ``neg``."""

    name: str
    neg: bool = False

    def __str__(self) -> str:
        return ("!" if self.neg else "") + self.name

    def value(self, env: dict[str, V4]) -> V4:
        v = env[self.name]
        return al.v4_not(v) if self.neg else v

    def rail(self) -> str:
        """The dual-rail net that carries this literal: A or A_N."""
        return self.name + ("_N" if self.neg else "")


@dataclass(frozen=True)
class Const:
    value: V4  # H or L

    def __str__(self) -> str:
        return str(self.value)


@dataclass(frozen=True)
class Src:
    """A variable source: an input literal passed as data."""

    lit: Lit

    def __str__(self) -> str:
        return str(self.lit)


@dataclass(frozen=True)
class Sw:
    """``inner * gate``."""

    inner: "Expr"
    gate: Lit

    def __str__(self) -> str:
        inner = str(self.inner)
        if isinstance(self.inner, Union):
            inner = f"({inner})"
        return f"{inner} * {self.gate}"


@dataclass(frozen=True)
class Union:
    """``t1 # t2 # ...``."""

    terms: tuple

    def __str__(self) -> str:
        return " # ".join(str(t) for t in self.terms)


Expr = Const | Src | Sw | Union


def evaluate(e: Expr, env: dict[str, V4]) -> V4:
    """Value of the expression by the Hu-Smith V4 tables."""
    if isinstance(e, Const):
        return e.value
    if isinstance(e, Src):
        return e.lit.value(env)
    if isinstance(e, Sw):
        return al.switch(evaluate(e.inner, env), e.gate.value(env))
    return al.connect_all(evaluate(t, env) for t in e.terms)


def variables(e: Expr) -> list[str]:
    out: list[str] = []

    def walk(x):
        if isinstance(x, Src):
            names = [x.lit.name]
        elif isinstance(x, Sw):
            walk(x.inner)
            names = [x.gate.name]
        elif isinstance(x, Union):
            for t in x.terms:
                walk(t)
            names = []
        else:
            names = []
        for n in names:
            if n not in out:
                out.append(n)

    walk(e)
    return out


# --- parser ---------------------------------------------------------------

def parse(text: str) -> Expr:
    toks = _lex(text)
    pos = [0]

    def peek():
        return toks[pos[0]]

    def fail(expected):
        t = peek()
        got = "end of input" if t[0] == "end" else repr(t[1])
        raise SlxError(f"bad switch-level expression {text!r} at position {t[2]}: expected {expected}, got {got}")

    def literal() -> Lit:
        neg = False
        while peek()[0] in ("!", "~"):
            neg = not neg
            pos[0] += 1
        t = peek()
        if t[0] != "name" or t[1] in ("H", "L"):
            fail("an input literal (A or !A)")
        pos[0] += 1
        neg ^= _postfix_primes()
        return Lit(t[1], neg)

    def _postfix_primes() -> bool:
        n = False
        while peek()[0] == "'":
            pos[0] += 1
            n = not n
        return n

    def primary() -> Expr:
        t = peek()
        if t[0] in ("(", "["):
            close = ")" if t[0] == "(" else "]"
            pos[0] += 1
            e = union()
            if peek()[0] != close:
                fail(f"'{close}' (unbalanced bracket)")
            pos[0] += 1
            return e
        if t[0] == "name" and t[1] in ("H", "L"):
            pos[0] += 1
            return Const(al.H if t[1] == "H" else al.L)
        return Src(literal())

    def trans() -> Expr:
        e = primary()
        while peek()[0] == "*":
            pos[0] += 1
            e = Sw(e, literal())
        return e

    def union() -> Expr:
        terms = [trans()]
        while peek()[0] == "#":
            pos[0] += 1
            terms.append(trans())
        return terms[0] if len(terms) == 1 else Union(tuple(terms))

    if not text.strip():
        raise SlxError(f"bad switch-level expression {text!r} at position 0: expected an expression")
    e = union()
    if peek()[0] != "end":
        fail("'#', '*' or end of input")
    return e


def _lex(s: str):
    toks, i = [], 0
    while i < len(s):
        c = s[i]
        if c.isspace():
            i += 1
        elif c.isalpha():
            j = i
            while j < len(s) and (s[j].isalnum() or s[j] == "_"):
                j += 1
            toks.append(("name", s[i:j], i))
            i = j
        elif c in "!~*#()[]'":
            toks.append((c, c, i))
            i += 1
        else:
            raise SlxError(f"bad switch-level expression {s!r} at position {i}: unexpected {c!r}")
    toks.append(("end", "", len(s)))
    return toks
