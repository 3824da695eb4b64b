"""What a Liberty cell claims, read from the Liberty alone: pins, functions, latches,
statetables, and every entry to be checked (tables with their axes, pin capacitances,
leakage per state).  Boolean expressions are Liberty's (! ' & | ^ + space, 0 1)."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from .. import libread
from ..errors import WhrError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")
CONSTRAINTS = ("rise_constraint", "fall_constraint")


# ------------------------------------------------------------ expressions ----
_EXPR_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[01]|[!'&|^+()]|\s)")


def evaluate(expr: str, env: dict) -> int:
    """Value 0/1 of a Liberty boolean expression under env {name: 0/1}."""
    s = expr.strip().strip('"')
    toks = [t for t in re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!'&|^+()*]", s)]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise WhrError(f"liberty: unbalanced expression '{expr}'")
        elif t in ("0", "1"):
            v = int(t)
        elif t and re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in env:
                raise WhrError(f"liberty: '{t}' of '{expr}' is not a pin or state")
            v = int(env[t])
        else:
            raise WhrError(f"liberty: cannot read expression '{expr}'")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = primary()
        while peek() not in (None, ")", "|", "+", "^"):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise WhrError(f"liberty: cannot read expression '{expr}'")
    return v


def literals(cond: str | None) -> dict:
    """{name: 0/1} of a conjunction of literals ('!D&GATE&Q'); {} for None."""
    if not cond:
        return {}
    out = {}
    for lit in cond.strip().strip('"').split("&"):
        lit = lit.strip()
        if not re.fullmatch(r"!?[A-Za-z_]\w*", lit):
            raise WhrError(f"liberty: condition '{cond}' is not a conjunction of pins")
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


# ------------------------------------------------------------ cells ----------
@dataclass
class Latch:
    iq: str
    iqn: str
    enable: str            # pin name
    open_level: int        # 1: transparent while the enable is high
    data: str


@dataclass
class Table:
    kind: str              # cell_rise, ..., rise_power, rise_constraint
    i1: list
    i2: list
    values: list           # rows over i1, columns over i2
    var1: str
    var2: str

    def at(self, i: int, j: int) -> float:
        return self.values[i][j]


@dataclass
class Timing:
    pin: str               # the pin whose group holds it (output, or constrained input)
    related: str
    ttype: str             # combinational, rising_edge, setup_falling, hold_falling, ...
    sense: str | None
    when: str | None
    tables: dict = field(default_factory=dict)     # kind -> Table


@dataclass
class Power:
    pin: str
    related: str
    when: str | None
    tables: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    inputs: list
    outputs: list
    pg: list
    function: dict                  # output -> expression
    latches: list
    statetable: tuple | None        # (input names, state names, rows)
    caps: dict                      # pin -> {'capacitance', 'rise_capacitance', 'fall_capacitance'}
    limits: dict                    # pin -> {'max_transition', 'max_capacitance'}
    timings: list
    powers: list
    leakage: list                   # [(when, nW)]
    cell_leakage: float | None

    @property
    def kind(self) -> str:
        if self.statetable:
            return "celem"
        if self.latches:
            return "latch"
        if not self.inputs and self.outputs:
            return "tie"
        if not self.outputs:
            return "physical"
        return "comb"

    def latch_of(self, out: str) -> tuple:
        """(latch, polarity) of an output whose function is a latch's IQ or IQN."""
        f = self.function[out].strip().strip('"').strip()
        for la in self.latches:
            if f == la.iq:
                return la, 1
            if f == la.iqn:
                return la, 0
        raise WhrError(f"{self.name}: output {out} function '{f}' is no latch state")

    def out_value(self, out: str, env: dict, state: dict | None = None) -> int:
        return evaluate(self.function[out], {**env, **(state or {})})


def _table(g, tpls) -> Table:
    tpl = tpls.get(g.args[0]) if g.args else None
    def ax(name):
        v = g.attrs.get(name) or (tpl.attrs.get(name) if tpl is not None else None)
        return libread._floats(v) if v else []
    i1, i2 = ax("index_1"), ax("index_2")
    vals = libread._floats(g.attrs["values"])
    n2 = max(1, len(i2))
    if len(vals) != len(i1) * n2:
        raise WhrError(f"liberty: table {g.kind} has {len(vals)} values for {len(i1)} x {n2} indices")
    rows = [vals[k * n2:(k + 1) * n2] for k in range(len(i1))]
    var = lambda k: str(tpl.attrs.get(k, "")) if tpl is not None else ""
    return Table(g.kind, i1, i2, rows, var("variable_1"), var("variable_2"))


def _num(v) -> float:
    return float(str(v).strip('"'))


def cell(lib, name: str) -> Cell:
    groups = lib.find("cell", name)
    if not groups:
        raise WhrError(f"liberty: no cell {name}")
    c = groups[0]
    tpls = libread.templates(lib)
    unit = libread.leakage_unit_nw(lib)
    inputs, outputs, function, caps, limits, timings, powers = [], [], {}, {}, {}, [], []
    for p in c.find("pin"):
        pn = p.args[0]
        d = p.attrs.get("direction")
        if d not in ("input", "output"):
            continue                     # a statetable's internal node
        (inputs if d == "input" else outputs).append(pn)
        f = p.attrs.get("function", p.attrs.get("state_function"))
        if f is not None:
            function[pn] = str(f)
        caps[pn] = {k: _num(p.attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                    if k in p.attrs}
        limits[pn] = {k: _num(p.attrs[k]) for k in ("max_transition", "max_capacitance") if k in p.attrs}
        for tg in p.find("timing"):
            timings.append(Timing(pn, str(tg.attrs.get("related_pin")), str(tg.attrs.get("timing_type", "combinational")),
                                  tg.attrs.get("timing_sense"), tg.attrs.get("when"),
                                  {t.kind: _table(t, tpls) for t in tg.groups if t.kind in TABLES + CONSTRAINTS}))
        for pg in p.find("internal_power"):
            powers.append(Power(pn, str(pg.attrs.get("related_pin")), pg.attrs.get("when"),
                                {t.kind: _table(t, tpls) for t in pg.groups if t.kind in POWERS}))
    latches = []
    for lg in c.find("latch"):
        en = str(lg.attrs.get("enable", "")).strip()
        lit = literals(en)
        if len(lit) != 1:
            raise WhrError(f"liberty: {name}: latch enable '{en}' is not one pin")
        (pin, lvl), = lit.items()
        latches.append(Latch(lg.args[0], lg.args[1] if len(lg.args) > 1 else "",
                             pin, lvl, str(lg.attrs.get("data_in")).strip()))
    st = None
    for sg in c.find("statetable"):
        ins, states = sg.args[0].split(), sg.args[1].split()
        rows = []
        for r in str(sg.attrs["table"]).split(","):
            parts = [x.split() for x in r.split(":")]
            if len(parts) == 3:
                rows.append(tuple(parts))
        st = (ins, states, rows)
    leak = [(lg.attrs.get("when"), _num(lg.attrs["value"]) * unit) for lg in c.find("leakage_power")]
    cl = c.attrs.get("cell_leakage_power")
    return Cell(name, _num(c.attrs.get("area", 0)), inputs, outputs,
                [g.args[0] for g in c.find("pg_pin")], function, latches, st, caps, limits,
                timings, powers, leak, None if cl is None else _num(cl) * unit)


def statetable_next(st: tuple, env: dict, state: dict) -> dict:
    """Next state of a statetable for inputs env and present state (L/H/- entries; N: hold)."""
    ins, states, rows = st
    for r_in, r_cur, r_next in rows:
        if all(_match(x, env[p]) for x, p in zip(r_in, ins)) and \
           all(_match(x, state[s]) for x, s in zip(r_cur, states)):
            out = {}
            for x, s in zip(r_next, states):
                out[s] = state[s] if x == "N" else (1 if x == "H" else 0 if x == "L" else None)
            return out
    raise WhrError(f"liberty: statetable has no row for {env} {state}")


def _match(x: str, v: int) -> bool:
    return x == "-" or (x == "H" and v == 1) or (x == "L" and v == 0)


def vectors(names: list):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))
