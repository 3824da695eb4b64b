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


def find_timing(lib, cell: str, arc: Arc, inputs: list):
    cells = lib.find("cell", cell)
    if not cells:
        raise WhrError(f"Liberty has no cell {cell}")
    pins = cells[0].find("pin", arc.out)
    if not pins:
        raise WhrError(f"Liberty cell {cell} has no pin {arc.out}")
    side = [p for p in inputs if p in arc.side]
    when = "&".join(p if arc.side[p] else f"!{p}" for p in side) or None
    for t in pins[0].find("timing"):
        if t.attrs.get("related_pin") == arc.pin and t.attrs.get("when") == when:
            return t
    raise WhrError(f"Liberty cell {cell} pin {arc.out}: no timing group from {arc.pin} (when {when})")


def check(lib_path: Path, record: dict) -> dict:
    """record: {'cell', 'arc' (Arc), 'inputs', 'slew', 'load', 'sim': {table: value}}.
    Every delay/transition table of the arc is compared at the point."""
    lib = read_liberty(lib_path)
    t = find_timing(lib, record["cell"], record["arc"], record["inputs"])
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
