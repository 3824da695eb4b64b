"""Hardness by layout: how far apart a hardened cell keeps the devices that one ion must
not reach together (the papers' pairs: the DICE's Table I, the hardened latch's Fig. 3).
`whr audit --pairs` reports these with the pair distances.

A cell source states what its placement is for:

* ``HARD = {title: {"pairs": [(a, b), ...], "min_um": 3.0}}`` or ``"min": "half diagonal"``
  (at least half the cell's diagonal, measured on the template audited: the paper's "as
  far apart as possible", for a pair that should sit at opposite corners).  Every pair
  closer than its target FAILs.
* ``COPIES = ("L1", "L2", ...)``: the island groups that are redundant copies of one
  another (the latches of a DMR/TMR latch, the bits of a multi-bit latch).  The audit
  reports the smallest distance between a device of one copy and a device of another,
  over the sensitive devices (those of the cell's pairs file, tests/cases/<kind>_pairs.yaml,
  when there is one; else every device of the copies).

Distances are whr.audit's measure: the closest drain diffusion to drain diffusion (the
non-rail S/D diffusion of each device between its gate edges), Euclidean, in um.
"""
from __future__ import annotations

import math

from . import library
from .chains import parse
from .errors import WhrError

# The DICE's sensitive pairs, Table I of "Circuit and layout combination technique to
# enhance multiple nodes upset tolerance in latches" (section 2.1, Circuit structure):
# Pi pulls ni up with gate n(i-1), Ni pulls ni down with gate n(i+1).  Struck together,
# each pair flips the DICE.  whr__dice_1 and the DICE inside whr__hdlat_1 use these names.
DICE_TABLE_I = [("P1", "P3"), ("N2", "N4"), ("P1", "N2"), ("P1", "N4"), ("P3", "N2"), ("P3", "N4"),
                ("P2", "P4"), ("N1", "N3"), ("P2", "N1"), ("P2", "N3"), ("P4", "N1"), ("P4", "N3")]
HALF_DIAGONAL = "half diagonal"


def _um(nm: float) -> float:
    return round(nm / 1000, 3)


def half_diagonal(cell) -> float:
    """Half the diagonal of the cell's outline (nm)."""
    return math.hypot(cell.width, cell.height) / 2


def targets(name: str, mod=None) -> dict:
    """The HARD targets a cell source states ({} if none); a malformed entry is one
    WhrError naming the source.  mod: the source already loaded (library.load_source)."""
    mod = mod or library.load_source(name)
    hard = getattr(mod, "HARD", None) or {}
    path = library.source_path(name)
    for title, t in hard.items():
        pairs = t.get("pairs") if isinstance(t, dict) else None
        if not pairs or not all(isinstance(p, (tuple, list)) and len(p) == 2 for p in pairs):
            raise WhrError(f"{path}: HARD[{title!r}]: 'pairs' must be a list of device pairs")
        if (t.get("min") == HALF_DIAGONAL) == ("min_um" in t):
            raise WhrError(f"{path}: HARD[{title!r}]: give either min_um or min: '{HALF_DIAGONAL}'")
    return hard


def check_targets(cell, hard: dict, drain_map: dict) -> list:
    """[{'target', 'a', 'b', 'um', 'min_um', 'status'}] for every pair of every target."""
    from .audit import pair_distance
    rows = []
    for title, t in hard.items():
        need = half_diagonal(cell) if t.get("min") == HALF_DIAGONAL else t["min_um"] * 1000
        for a, b in t["pairs"]:
            d = pair_distance(drain_map, a, b)
            rows.append({"target": title, "a": a, "b": b, "um": _um(d), "min_um": _um(need),
                         "rule": t.get("min", "fixed"),
                         "status": "ok" if round(d) >= round(need) else "FAIL"})
    return rows


def device_groups(cell) -> dict:
    """device -> island group, from the placement the chain cell was built with."""
    chain = getattr(cell, "chain", None) or {}
    out = {}
    for r, row in enumerate(chain.get("rows") or []):
        for isl in row:
            for spec in (isl.n, isl.p):
                for dev in parse(spec, f"{cell.name} row {r}")[2]:
                    if dev:
                        out[dev] = isl.group
    return out


def copy_distance(cell, copies, drain_map: dict, sensitive=None) -> dict | None:
    """The closest two devices of different copies: {'um', 'a', 'b', 'devices'}; sensitive
    = the devices to consider (None: every device of the copies)."""
    from .audit import pair_distance
    groups = device_groups(cell)
    devs = sorted(d for d, g in groups.items() if g in copies and d in drain_map
                  and (sensitive is None or d in sensitive))
    best = None
    for i, a in enumerate(devs):
        for b in devs[i + 1:]:
            if groups[a] == groups[b]:
                continue
            d = pair_distance(drain_map, a, b)
            if best is None or d < best[0]:
                best = (d, a, b)
    if best is None:
        return None
    return {"um": _um(best[0]), "a": best[1], "b": best[2], "devices": len(devs)}


def smallest(pairs, drain_map: dict) -> dict | None:
    """The closest pair of a pairs list [(a, b, origin)]: {'um', 'a', 'b', 'shared', 'apart'}:
    'shared' counts the pairs 0 apart (two devices on one drain node: one diffusion, which
    no placement separates), 'apart' is the closest pair on separate diffusions."""
    from .audit import pair_distance
    ds = sorted((pair_distance(drain_map, a, b), a, b) for a, b, _ in pairs)
    if not ds:
        return None
    out = {"um": _um(ds[0][0]), "a": ds[0][1], "b": ds[0][2], "shared": sum(d == 0 for d, _, _ in ds)}
    apart = next(((d, a, b) for d, a, b in ds if d > 0), None)
    out["apart"] = None if apart is None else {"um": _um(apart[0]), "a": apart[1], "b": apart[2]}
    return out


def report(name: str, cell, pairs) -> dict:
    """A cell's hardness figures, for whr audit and the datasheets: the smallest distance
    of its pairs list [(a, b, origin)] ('smallest'), its HARD targets pair by pair ('hard'),
    the closest devices of two redundant copies ('copies'); {} for a cell with none."""
    from .audit import drains
    dm = drains(cell)
    mod = library.load_source(name)
    e = {}
    if pairs:
        e["smallest"] = smallest(pairs, dm)
    hard = targets(name, mod)
    if hard:
        e["hard"] = check_targets(cell, hard, dm)
    copies = getattr(mod, "COPIES", None)
    if copies:
        sens = {d for a, b, _ in pairs for d in (a, b)} if pairs else None
        e["copies"] = copy_distance(cell, copies, dm, sens)
        if e["copies"] is None:
            raise WhrError(f"{library.source_path(name)}: COPIES {copies}: no devices of two copies in the layout")
    return e
