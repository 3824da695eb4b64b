"""Liberty boolean expressions (the FUNCTION strings of the cell sources).

Grammar (Liberty): identifiers, constants 0/1, prefix ``!``, postfix ``'``, AND as ``&``,
``*`` or juxtaposition (a space), OR as ``|`` or ``+``, XOR ``^``, parentheses.
Precedence, highest first: ! and ', ^, AND, OR.
"""
from __future__ import annotations

import itertools
import re

from ..errors import WhrError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\].]*)|([01])|(.))")


def _tokens(text: str) -> list:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m[1]:
            out.append(("id", m[1]))
        elif m[2]:
            out.append(("const", int(m[2])))
        elif m[3].strip():
            if m[3] not in "!'&*|+^()":
                raise ValueError(f"unexpected character {m[3]!r}")
            out.append(("op", m[3]))
    return out


class Expr:
    """A parsed expression: ``names`` (sorted variables) and ``eval(env)`` -> 0/1."""

    def __init__(self, text: str):
        self.text = text
        self._t = _tokens(text)
        self._i = 0
        try:
            self._tree = self._or()
            if self._i != len(self._t):
                raise ValueError(f"trailing {self._t[self._i][1]!r}")
        except (ValueError, IndexError) as e:
            raise WhrError(f"boolean expression {text!r}: {e or 'incomplete'}") from None
        self.names = sorted(self._vars(self._tree))

    # recursive descent ---------------------------------------------------
    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else (None, None)

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._i += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            k, v = self._peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                self._i += 1
                node = ("and", node, self._xor())
            elif k in ("id", "const") or (k, v) in (("op", "!"), ("op", "(")):
                node = ("and", node, self._xor())      # juxtaposition
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._i += 1
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        k, v = self._peek()
        if (k, v) == ("op", "!"):
            self._i += 1
            node = ("not", self._unary())
        elif (k, v) == ("op", "("):
            self._i += 1
            node = self._or()
            if self._peek() != ("op", ")"):
                raise ValueError("missing ')'")
            self._i += 1
        elif k == "id":
            self._i += 1
            node = ("var", v)
        elif k == "const":
            self._i += 1
            node = ("const", v)
        else:
            raise ValueError(f"unexpected {v!r}" if v else "incomplete")
        while self._peek() == ("op", "'"):
            self._i += 1
            node = ("not", node)
        return node

    def _vars(self, n):
        if n[0] == "var":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._vars(c) for c in n[1:]))

    def eval(self, env: dict) -> int:
        def ev(n):
            op = n[0]
            if op == "var":
                if n[1] not in env:
                    raise WhrError(f"boolean expression {self.text!r}: no value for {n[1]}")
                return 1 if env[n[1]] else 0
            if op == "const":
                return n[1]
            if op == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
        return ev(self._tree)


def vectors(names: list):
    """Every input vector, in binary order with names[0] as the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def minterm(env: dict, names: list) -> str:
    """Liberty 'when' string: 'A&!B'."""
    return "&".join(n if env[n] else f"!{n}" for n in names)


def sensitizing(expr: Expr, inputs: list, pin: str) -> list:
    """The side-input vectors for which ``pin`` toggles the output, each as
    (side_env, unate) with unate 'positive' or 'negative' (sorted, deterministic)."""
    side = [n for n in inputs if n != pin]
    out = []
    for env in vectors(side):
        lo = expr.eval({**env, pin: 0})
        hi = expr.eval({**env, pin: 1})
        if lo != hi:
            out.append((env, "positive" if hi else "negative"))
    return out
