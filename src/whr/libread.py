"""Reading NLDM numbers out of a Liberty file (for the datasheets).

A small group parser (groups, simple and complex attributes, comments, line
continuations) and a bilinear lookup at one (input slew, output load) point, with the
conventions of ../shared/anchors/kit_tech.md (next to the repository): delays from cell_rise/cell_fall,
transitions from rise/fall_transition, internal energy from the output pin's
internal_power group related to the arc input, reported as fJ per output transition and
averaged (rise+fall)/2; where several timing groups share an arc the max is taken.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import WhrError

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # name -> value or [complex args...]
    groups: list = field(default_factory=list)

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


def _tokens(text: str):
    text = text.replace("\\\n", " ")
    pos, n = 0, len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise WhrError(f"liberty: cannot parse near '{text[pos:pos + 40]}'")
            return
        pos = m.end()
        if m[1]:
            continue
        if m[2]:
            yield m[2][1:-1]
        elif m[3]:
            yield m[3]
        elif m[4]:
            yield m[4]


def parse(text: str, cells=None) -> Group:
    """The library group; with `cells` (names), only those cell groups are kept (the others
    are skipped unparsed: a kit library has hundreds)."""
    toks = list(_tokens(text))
    keep = None if cells is None else set(cells)
    i = 0

    def skip_group():
        nonlocal i
        depth = 0
        while True:
            t = toks[i]; i += 1
            if t == "{":
                depth += 1
            elif t == "}":
                depth -= 1
                if depth == 0:
                    return

    def statement():
        nonlocal i
        name = toks[i]; i += 1
        if toks[i] == ":":
            i += 1
            val = toks[i]; i += 1
            if i < len(toks) and toks[i] == ";":
                i += 1
            return ("attr", name, val)
        if toks[i] != "(":
            raise WhrError(f"liberty: expected '(' after {name}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i])
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":
            i += 1
            if keep is not None and name == "cell" and (not args or args[0] not in keep):
                i -= 1
                skip_group()
                return ("skipped",)
            g = Group(name, args)
            while toks[i] != "}":
                st = statement()
                if st[0] == "skipped":
                    continue
                if st[0] == "group":
                    g.groups.append(st[1])
                else:
                    g.attrs[st[1]] = st[2]
            i += 1
            return ("group", g)
        if i < len(toks) and toks[i] == ";":
            i += 1
        return ("complex", name, args)

    try:
        st = statement()
    except IndexError:
        raise WhrError("liberty: truncated (unbalanced braces)") from None
    if st[0] != "group" or st[1].kind != "library":
        raise WhrError("liberty: no library group")
    return st[1]


def _floats(v) -> list:
    if isinstance(v, list):
        return [x for s in v for x in _floats(s)]
    return [float(x) for x in str(v).replace(",", " ").split()]


def _unit(lib: Group, attr: str, default: float) -> float:
    v = lib.attrs.get(attr)
    if v is None:
        return default
    m = re.fullmatch(r"([\d.eE+-]*)\s*([a-zA-Z]+)", str(v).strip())
    scale = {"ns": 1.0, "ps": 1e-3, "us": 1e3}
    return float(m[1] or 1) * scale.get(m[2].lower(), 1.0) if m else default


class Table:
    def __init__(self, g: Group, templates: dict):
        tpl = templates.get(g.args[0] if g.args else "", None)
        var1 = tpl.attrs.get("variable_1") if tpl else "input_net_transition"
        idx1 = _floats(g.attrs.get("index_1") or (tpl.attrs.get("index_1") if tpl else []))
        idx2 = _floats(g.attrs.get("index_2") or (tpl.attrs.get("index_2") if tpl else []))
        vals = _floats(g.attrs["values"])
        self.slew_first = "transition" in str(var1)
        self.i1, self.i2 = idx1, idx2
        self.v = [vals[k * max(1, len(idx2)):(k + 1) * max(1, len(idx2))] for k in range(len(idx1))]

    @staticmethod
    def _seg(axis, x):
        if len(axis) == 1:
            return 0, 0, 0.0
        k = max(0, min(len(axis) - 2, next((j for j in range(len(axis) - 1) if x <= axis[j + 1]), len(axis) - 2)))
        return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])

    def at(self, slew: float, load: float) -> float:
        a, b = (slew, load) if self.slew_first else (load, slew)
        i0, i1, fi = self._seg(self.i1, a)
        if not self.i2:
            return self.v[i0][0] * (1 - fi) + self.v[i1][0] * fi
        j0, j1, fj = self._seg(self.i2, b)
        v = self.v
        return ((v[i0][j0] * (1 - fj) + v[i0][j1] * fj) * (1 - fi) +
                (v[i1][j0] * (1 - fj) + v[i1][j1] * fj) * fi)


def read(path: Path, cells=None) -> Group:
    """The library group of a Liberty file (only the cell groups `cells` if given)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise WhrError(f"{path}: cannot read ({e.strerror})") from None
    try:
        return parse(text, cells)
    except WhrError as e:
        raise WhrError(f"{path}: {e}") from None


def templates(lib: Group) -> dict:
    """{name: group} of the table templates (delay and power)."""
    return {g.args[0]: g for g in lib.groups
            if g.kind in ("lu_table_template", "power_lut_template") and g.args}


def units(lib: Group) -> tuple:
    """(ns per time unit, pF per capacitive load unit) of a library."""
    tu = _unit(lib, "time_unit", 1.0)
    cl = lib.attrs.get("capacitive_load_unit")     # complex attribute: [value, "pf"|"ff"]
    cu = 1.0
    if isinstance(cl, list) and len(cl) == 2:
        cu = float(cl[0]) * {"pf": 1.0, "ff": 1e-3}[cl[1].lower()]
    return tu, cu


def leakage_unit_nw(lib: Group) -> float:
    """nW per leakage power unit."""
    v = str(lib.attrs.get("leakage_power_unit", "1nW")).strip()
    m = re.fullmatch(r"([\d.eE+-]*)\s*([a-zA-Z]+)", v)
    scale = {"nw": 1.0, "pw": 1e-3, "uw": 1e3, "mw": 1e6, "w": 1e9}
    if not m or m[2].lower() not in scale:
        raise WhrError(f"liberty: leakage_power_unit '{v}' not understood")
    return float(m[1] or 1) * scale[m[2].lower()]


def arc_numbers(lib: Group, cell: str, related: str, out: str, slew_ns=0.05, load_ff=5.0) -> dict | None:
    """{cell_rise_ns, cell_fall_ns, rise_transition_ns, fall_transition_ns,
    rise_int_energy_fJ, fall_int_energy_fJ, avg_int_energy_fJ} of related -> out."""
    cells = lib.find("cell", cell)
    if not cells:
        return None
    c = cells[0]
    tu, cu = units(lib)                             # ns per time unit, pF per cap unit
    tpl = templates(lib)
    pins = c.find("pin", out)
    if not pins:
        return None
    slew, load = slew_ns / tu, load_ff * 1e-3 / cu
    res = {}
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        vals = [Table(t, tpl).at(slew, load) * tu
                for tg in pins[0].find("timing") if tg.attrs.get("related_pin") == related
                for t in tg.find(key)]
        if vals:
            res[f"{key}_ns"] = max(vals)
    for key in ("rise_power", "fall_power"):
        vals = [Table(t, tpl).at(slew, load) * cu * 1000     # pF*V^2 = pJ -> fJ
                for pg in pins[0].find("internal_power") if pg.attrs.get("related_pin") == related
                for t in pg.find(key)]
        if vals:
            res[f"{key.split('_')[0]}_int_energy_fJ"] = sum(vals) / len(vals)
    if "rise_int_energy_fJ" in res and "fall_int_energy_fJ" in res:
        res["avg_int_energy_fJ"] = (res["rise_int_energy_fJ"] + res["fall_int_energy_fJ"]) / 2
    return res or None
