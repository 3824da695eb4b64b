"""Re-simulation check: one arc per cell simulated at an off-grid (slew, load) point, in its
own ngspice process, must land within 10 % of the bilinear interpolation of the Liberty table.
"""
from __future__ import annotations

import math
from pathlib import Path

from ..errors import WhrError
from .bench import Arc
from .liberty import TABLES, bilinear, read_liberty, table_of

RESIM_TOL = 0.10


def offgrid(slews: list, loads: list) -> tuple:
    """Geometric midpoints of the 3rd/4th slew and load grid points (never on the grid)."""
    i, j = len(slews) // 2 - 1, len(loads) // 2 - 1
    return (float(f"{math.sqrt(slews[i] * slews[i + 1]):.5g}"),
            float(f"{math.sqrt(loads[j] * loads[j + 1]):.5g}"))


def find_timing(lib, cell: str, arc: Arc, inputs: list, kind: str = "comb"):
    cells = lib.find("cell", cell)
    if not cells:
        raise WhrError(f"Liberty has no cell {cell}")
    pins = cells[0].find("pin", arc.out)
    if not pins:
        raise WhrError(f"Liberty cell {cell} has no pin {arc.out}")
    side = [p for p in inputs if p in arc.side] if kind == "comb" else []
    when = "&".join(p if arc.side[p] else f"!{p}" for p in side) or None
    for t in pins[0].find("timing"):
        if t.attrs.get("related_pin") == arc.pin and t.attrs.get("when") == when:
            return t
    raise WhrError(f"Liberty cell {cell} pin {arc.out}: no timing group from {arc.pin} (when {when})")


def check(lib_path: Path, record: dict) -> dict:
    """record: {'cell', 'arc' (Arc), 'inputs', 'slew', 'load', 'sim': {table: value}}.
    Every delay/transition table of the arc is compared at the point."""
    lib = read_liberty(lib_path)
    t = find_timing(lib, record["cell"], record["arc"], record["inputs"], record.get("kind", "comb"))
    out = {"cell": record["cell"], "arc": record["arc"].key, "slew": record["slew"],
           "load": record["load"], "tables": {}, "ok": True}
    for name in TABLES:
        g = t.find(name)
        if not g:
            raise WhrError(f"{lib_path}: {record['cell']} {record['arc'].key} has no {name} table")
        i1, i2, rows = table_of(g[0])
        want = bilinear(i1, i2, rows, record["slew"], record["load"])
        got = record["sim"][name]
        err = abs(got - want) / abs(want) if want else math.inf
        ok = err <= RESIM_TOL
        out["tables"][name] = {"table": want, "sim": got, "err": err, "ok": ok}
        out["ok"] &= ok
    return out


def scaled_copy(lib_path: Path, out_path: Path, record: dict, table: str = "cell_rise",
                factor: float = 0.5) -> Path:
    """A copy of a Liberty file in which the values of one table of the record's arc are
    multiplied by factor (the must-fail variant of the re-simulation check)."""
    lines = Path(lib_path).read_text().splitlines(keepends=True)
    lib = read_liberty(lib_path)
    find_timing(lib, record["cell"], record["arc"], record["inputs"], record.get("kind", "comb"))
    arc = record["arc"]
    side = [p for p in record["inputs"] if p in arc.side] if record.get("kind", "comb") == "comb" else []
    when = "&".join(p if arc.side[p] else f"!{p}" for p in side) or None
    # walk the text: cell -> pin -> timing group with the right related_pin/when -> table values
    depth, in_cell, in_pin, grp, out, k = 0, False, False, None, [], 0
    cell_hdr = f'cell ("{record["cell"]}")'
    pin_hdr = f'pin ("{arc.out}")'
    done = False
    while k < len(lines):
        line = lines[k]
        s = line.strip()
        if s.startswith(cell_hdr):
            in_cell = True
        elif in_cell and s.startswith(pin_hdr):
            in_pin = True
        elif in_pin and s.startswith("timing ()") and not done:
            # collect the whole group, then decide
            j, d, block = k, 0, []
            while True:
                block.append(lines[j])
                d += lines[j].count("{") - lines[j].count("}")
                j += 1
                if d == 0:
                    break
            text = "".join(block)
            rel = f'related_pin : "{arc.pin}";' in text
            w = (f'when : "{when}";' in text) if when else ("when :" not in text)
            if rel and w:
                block = _scale_block(block, table, factor)
                done = True
            out += block
            k = j
            continue
        elif in_pin and s == "}" and line.startswith("        }"):
            in_pin = False
        out.append(line)
        k += 1
    if not done:
        raise WhrError(f"{lib_path}: no {table} table for {record['cell']} {arc.key}")
    Path(out_path).write_text("".join(out))
    return Path(out_path)


def _scale_block(block: list, table: str, factor: float) -> list:
    out, on = [], False
    for line in block:
        s = line.strip()
        if s.startswith(f'{table} ('):
            on = True
        elif on and s.startswith('"'):
            q = line.index('"'), line.rindex('"')
            vals = [float(v) * factor for v in line[q[0] + 1:q[1]].split(",")]
            line = line[:q[0] + 1] + ", ".join(f"{v:.6f}" for v in vals) + line[q[1]:]
        elif on and s == "}":
            on = False
        out.append(line)
    return out


LEAK_TOL = 0.10        # a checked latch's committed leakage: within 10 % of this run's figure
LEAK_FLOOR_NW = 1e-5   # nW: below the Liberty's resolution of a leakage figure (1 fA x VDD ~ 2e-6)


def leak_check(lib_path: Path, cell: str, settled: dict) -> dict:
    """Check mode: the committed leakage_power of `cell` per `when` against this run's settled
    figure (settled: {when: nW}, whr.char.bench.leak_latch_dc): every `when` on both sides,
    each within LEAK_TOL (+ LEAK_FLOOR_NW).  {'ok', 'states': {when: {'lib', 'sim', 'ok'}},
    'missing': [...]} (a `when` in one and not the other)."""
    lib = read_liberty(lib_path)
    cells = lib.find("cell", cell)
    if not cells:
        raise WhrError(f"{lib_path}: no cell {cell}")
    have = {}
    for g in cells[0].find("leakage_power"):
        w, v = g.attrs.get("when"), g.attrs.get("value")
        if w is None or v is None:
            raise WhrError(f"{lib_path}: {cell}: a leakage_power group without when or value")
        have[w] = float(v)
    out = {"ok": True, "states": {}, "missing": sorted(set(have) ^ set(settled))}
    for w in sorted(set(have) & set(settled)):
        lib_v, sim = have[w], settled[w]
        ok = abs(lib_v - sim) <= LEAK_TOL * abs(sim) + LEAK_FLOOR_NW
        out["states"][w] = {"lib": lib_v, "sim": sim, "ok": ok}
        out["ok"] &= ok
    out["ok"] &= not out["missing"] and bool(out["states"])
    return out
