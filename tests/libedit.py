"""Edits of a Liberty file's text for must-fail copies: scale, exchange or rewrite one
cell's entries, everything else byte for byte as it was.

A walk over the lines keeps the stack of open groups (``cell ("x")``, ``pin ("D")``,
``timing ()``, ``cell_rise ("...")``) and, per open group, the simple attributes seen so far
(``related_pin``, ``timing_type``, ``when``): the writer puts them before the tables.
"""
from __future__ import annotations

import re

_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _walk(text: str, cell: str):
    """Yield (k, line, stack) for each line of the named cell's group; stack is a list of
    (group header, {attr: value}, line number)."""
    lines = text.split("\n")
    stack, inside = [], False
    for k, line in enumerate(lines):
        s = line.strip()
        if not inside:
            if s.startswith(f'cell ("{cell}")'):
                inside = True
                stack = [(s, {}, k)]
            continue
        yield k, line, stack
        m = re.match(r'([A-Za-z_]+)\s*:\s*"?([^";]*)"?\s*;', s)
        if m and stack:
            stack[-1][1][m[1]] = m[2]
        if s.endswith("{"):
            stack.append((s, {}, k))
        elif s == "}":
            stack.pop()
            if not stack:
                return


def _ctx(stack) -> dict:
    out = {}
    for head, attrs, _ in stack:
        out.update(attrs)
        g = re.match(r"([A-Za-z_]+)\s*\(\s*\"?([^\")]*)\"?\s*\)", head)
        if g:
            out[f"group:{g[1]}"] = g[2]
            out["group"] = g[1]
    return out


def scale_table(text: str, cell: str, table: str, factor: float, **match) -> str:
    """Every value of the tables `table` (cell_rise, rise_power, rise_constraint ...) of the
    cell whose context matches (e.g. related_pin="GATE", timing_type="setup_falling",
    pin="Q") multiplied by factor."""
    lines = text.split("\n")
    n = 0
    for k, line, stack in _walk(text, cell):
        c = _ctx(stack)
        if c.get("group") == table and _matches(c, match) and line.strip().startswith('"'):
            lines[k] = re.sub(r'"([^"]*)"', lambda m: '"' + ", ".join(
                f"{float(x) * factor:.6f}" for x in m[1].split(",")) + '"', line)
            n += 1
    if not n:
        raise ValueError(f"{cell}: no {table} table matching {match}")
    return "\n".join(lines)


def scale_point(text: str, cell: str, table: str, i: int, j: int, factor: float, **match) -> str:
    """One value, row i (index_1) and column j (index_2), of the one table `table` of the
    cell whose context matches, multiplied by factor."""
    lines = text.split("\n")
    rows = {}                       # table group's first line -> value rows seen
    hit = []
    for k, line, stack in _walk(text, cell):
        c = _ctx(stack)
        if c.get("group") == table and _matches(c, match) and line.strip().startswith('"'):
            tab = stack[-1][2]
            r = rows.get(tab, 0)
            rows[tab] = r + 1
            if r == i:
                m = re.search(r'"([^"]*)"', line)
                vals = m[1].split(",")
                vals[j] = f" {float(vals[j]) * factor:.6f}" if j else f"{float(vals[j]) * factor:.6f}"
                lines[k] = line[:m.start(1)] + ",".join(vals) + line[m.end(1):]
                hit.append(tab)
    if len(rows) != 1 or len(hit) != 1:
        raise ValueError(f"{cell}: {len(rows)} {table} tables matching {match}, row {i} found {len(hit)} times")
    return "\n".join(lines)


def swap_tables(text: str, cell: str, a: str, b: str, **match) -> str:
    """The values of tables a and b exchanged in every group matching."""
    lines = text.split("\n")
    found = {}
    for k, line, stack in _walk(text, cell):
        c = _ctx(stack)
        if c.get("group") in (a, b) and _matches(c, match) and line.strip().startswith('"'):
            key = tuple(g[2] for g in stack[:-1])
            found.setdefault(key, {}).setdefault(c["group"], []).append(k)
    n = 0
    for tabs in found.values():
        if a in tabs and b in tabs:
            ka, kb = tabs[a], tabs[b]
            va, vb = [lines[k] for k in ka], [lines[k] for k in kb]
            for k, v in zip(ka, vb):
                lines[k] = v
            for k, v in zip(kb, va):
                lines[k] = v
            n += 1
    if not n:
        raise ValueError(f"{cell}: no group with both {a} and {b} matching {match}")
    return "\n".join(lines)


def set_attr(text: str, cell: str, attr: str, fn, **match) -> str:
    """A simple attribute (capacitance, value, timing_sense, cell_leakage_power) rewritten by
    fn(old text) in every group matching."""
    lines = text.split("\n")
    n = 0
    for k, line, stack in _walk(text, cell):
        m = re.match(rf"(\s*{attr}\s*:\s*)(\"?)([^\";]*)(\"?\s*;.*)$", line)
        if m and _matches(_ctx(stack), match):
            lines[k] = f"{m[1]}{m[2]}{fn(m[3])}{m[4]}"
            n += 1
    if not n:
        raise ValueError(f"{cell}: no {attr} matching {match}")
    return "\n".join(lines)


def attrs(text: str, cell: str, attr: str, **match) -> list:
    out = []
    for k, line, stack in _walk(text, cell):
        m = re.match(rf"\s*{attr}\s*:\s*\"?([^\";]*)\"?\s*;", line)
        if m and _matches(_ctx(stack), match):
            out.append(m[1])
    return out


def _matches(ctx: dict, match: dict) -> bool:
    for k, v in match.items():
        key = "group:pin" if k == "pin" else k
        if v is None:
            if key in ctx:
                return False
        elif ctx.get(key) != v:
            return False
    return True
