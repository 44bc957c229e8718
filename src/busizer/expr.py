"""Boolean expressions as a library user writes them.

Grammar, loosest binding first::

    expr    := ternary
    ternary := or ( '?' ternary ':' ternary )?     # S ? B : A  (B when S = 1)
    or      := xor ( ('|' | '+') xor )*
    xor     := and ( '^' and )*
    and     := unary ( ('&' | '*') unary )*
    unary   := ('!' | '~') unary | atom "'"*          # A' is the papers' complement
    atom    := NAME | '0' | '1' | '(' expr ')' | FUNC '(' expr (',' expr)* ')'

FUNC is MAJ (odd arity majority), XOR, AND, OR, MUX(S, A0, A1). A name is a
letter followed by letters, digits and underscores; names ending in ``_N``
are reserved for the complement rail the library adds itself.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .errors import BusizerError


class ExprError(BusizerError):
    def __init__(self, text: str, pos: int, expected: str):
        shown = text if text else "<empty>"
        super().__init__(f"bad expression {shown!r} at position {pos}: expected {expected}")
        self.pos = pos


@dataclass(frozen=True)
class Node:
    op: str              # 'var', 'const', 'not', 'and', 'or', 'xor', 'mux', 'maj'
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, env: dict[str, int]) -> int:
        op = self.op
        if op == "var":
            return env[self.name]
        if op == "const":
            return self.value
        vals = [a.eval(env) for a in self.args]
        if op == "not":
            return 1 - vals[0]
        if op == "and":
            return int(all(vals))
        if op == "or":
            return int(any(vals))
        if op == "xor":
            return sum(vals) % 2
        if op == "mux":  # args: select, value when 1, value when 0
            return vals[1] if vals[0] else vals[2]
        if op == "maj":
            return int(2 * sum(vals) > len(vals))
        raise AssertionError(op)

    def variables(self) -> list[str]:
        """Variables in order of first appearance."""
        if self.op == "var":
            return [self.name]
        seen: list[str] = []
        for a in self.args:
            for v in a.variables():
                if v not in seen:
                    seen.append(v)
        return seen


def var(name: str) -> Node:
    return Node("var", name=name)


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = self._lex(text)
        self.i = 0

    def _lex(self, s: str):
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
            elif c in "01" and not (i + 1 < len(s) and s[i + 1].isalnum()):
                toks.append(("const", c, i))
                i += 1
            elif c in "!~&*|^?:(),'+":
                toks.append((c, c, i))
                i += 1
            else:
                raise ExprError(s, i, f"a name, 0, 1, '(' or an operator (! ~ & | ^ ? :), not {c!r}")
        toks.append(("end", "", len(s)))
        return toks

    def peek(self):
        return self.toks[self.i]

    def take(self, kind: str, expected: str):
        t = self.peek()
        if t[0] != kind:
            got = "end of input" if t[0] == "end" else repr(t[1])
            raise ExprError(self.text, t[2], f"{expected}, got {got}")
        self.i += 1
        return t

    def parse(self) -> Node:
        if not self.text.strip():
            raise ExprError(self.text, 0, "an expression")
        n = self.ternary()
        t = self.peek()
        if t[0] != "end":
            exp = "an operator or end of input" if t[0] != ")" else "no ')' (unbalanced parenthesis)"
            raise ExprError(self.text, t[2], exp)
        return n

    def ternary(self) -> Node:
        c = self.or_()
        if self.peek()[0] == "?":
            self.i += 1
            a1 = self.ternary()
            self.take(":", "':' of 'S ? A : B'")
            a0 = self.ternary()
            return Node("mux", (c, a1, a0))
        return c

    def _chain(self, ops, sub, name):
        n = sub()
        args = [n]
        while self.peek()[0] in ops:
            self.i += 1
            args.append(sub())
        return args[0] if len(args) == 1 else Node(name, tuple(args))

    def or_(self):
        return self._chain(("|", "+"), self.xor_, "or")

    def xor_(self):
        return self._chain(("^",), self.and_, "xor")

    def and_(self):
        return self._chain(("&", "*"), self.unary, "and")

    def unary(self) -> Node:
        if self.peek()[0] in ("!", "~"):
            self.i += 1
            return Node("not", (self.unary(),))
        n = self.atom()
        while self.peek()[0] == "'":
            self.i += 1
            n = Node("not", (n,))
        return n

    def atom(self) -> Node:
        t = self.peek()
        if t[0] == "const":
            self.i += 1
            return Node("const", value=int(t[1]))
        if t[0] == "(":
            self.i += 1
            n = self.ternary()
            self.take(")", "')' (unbalanced parenthesis)")
            return n
        if t[0] == "name":
            self.i += 1
            fn = t[1].upper()
            if self.peek()[0] == "(" and fn in _FUNCS:
                self.i += 1
                args = [self.ternary()]
                while self.peek()[0] == ",":
                    self.i += 1
                    args.append(self.ternary())
                self.take(")", "',' or ')' closing " + fn + "(")
                return _FUNCS[fn](self.text, t[2], args)
            if t[1].endswith("_N"):
                raise ExprError(self.text, t[2], f"a plain input name; {t[1]!r} ends in _N, which is reserved for complement rails")
            return var(t[1])
        got = "end of input" if t[0] == "end" else repr(t[1])
        raise ExprError(self.text, t[2], f"a name, 0, 1 or '(', got {got}")


def _maj(text, pos, args):
    if len(args) % 2 == 0 or len(args) < 3:
        raise ExprError(text, pos, "MAJ of an odd number (>= 3) of arguments")
    return Node("maj", tuple(args))


def _mux(text, pos, args):
    if len(args) != 3:
        raise ExprError(text, pos, "MUX(S, A0, A1) with three arguments")
    s, a0, a1 = args
    return Node("mux", (s, a1, a0))


def _nary(name):
    def make(text, pos, args):
        if len(args) < 2:
            raise ExprError(text, pos, f"{name.upper()} of two or more arguments")
        return Node(name, tuple(args))
    return make


_FUNCS = {"MAJ": _maj, "MUX": _mux, "XOR": _nary("xor"), "AND": _nary("and"), "OR": _nary("or")}


def parse(text: str) -> Node:
    return _Parser(text).parse()


def truth_table(node: Node, inputs: list[str] | None = None) -> dict[tuple[int, ...], int]:
    """Function value for every input vector, vectors in binary counting order."""
    names = inputs if inputs is not None else node.variables()
    return {bits: node.eval(dict(zip(names, bits)))
            for bits in itertools.product((0, 1), repeat=len(names))}


def check_inputs(node: Node, inputs: list[str], text: str = "") -> None:
    """Reject a variable the cell spec does not declare, naming where it is."""
    for v in node.variables():
        if v not in inputs:
            pos = text.find(v) if text else 0
            raise ExprError(text, max(pos, 0), f"one of the cell's inputs {inputs}, not unknown variable {v!r}")
