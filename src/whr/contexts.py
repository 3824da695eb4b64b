"""Sign-off contexts: every cell between two taps, and an abutment array.

The array has three rows that share rails (row 0 as drawn, row 1 flipped above sharing
VPWR, row 2 flipped below sharing VGND); row 0 mirrors every second cell in X, and
taps are inserted so no diffusion is further than the tap distance from a tap.
"""
from __future__ import annotations

import gdstk

from .gds import UM, to_gdstk
from .layout import Cell
from .rules import layers
from .units import nm

TAP = "whr__tap_1"


def _ref(cell, x, y, flip_row=False, mirror_x=False, width=0):
    """gdstk reference; flip_row = MX about the row origin, mirror_x = MY (FN)."""
    if mirror_x and flip_row:
        return gdstk.Reference(cell, ((x + width) * UM, y * UM), rotation=3.141592653589793)
    if mirror_x:
        return gdstk.Reference(cell, ((x + width) * UM, y * UM), rotation=3.141592653589793,
                               x_reflection=True)
    return gdstk.Reference(cell, (x * UM, y * UM), x_reflection=flip_row)


def wrap_name(name: str) -> str:
    return f"{name}__wrap"


def wrap(cell: Cell, g: gdstk.Cell, gtap: gdstk.Cell, tap: Cell) -> gdstk.Cell:
    """tap | cell | tap, with the cell's signal pins copied up as top-level ports."""
    w = gdstk.Cell(wrap_name(cell.name))
    w.add(_ref(gtap, 0, 0))
    w.add(_ref(g, tap.width, 0))
    w.add(_ref(gtap, tap.width + cell.width, 0))
    lmap = layers()
    for p in cell.pins:
        if p.layer != "met1" and p.use != "signal":
            continue
        x0, y0, x1, y1 = p.rect
        if p.use != "signal":       # rails: pin over the left tap's rail only, so a
            x0, x1 = -tap.width, 0      # cut in the cell's rail is not bridged by the pin
        l, d = lmap[p.layer]["pin"]
        w.add(gdstk.rectangle(((x0 + tap.width) * UM, y0 * UM), ((x1 + tap.width) * UM, y1 * UM),
                              layer=l, datatype=d))
        l, d = lmap[p.layer]["label"]
        w.add(gdstk.Label(p.name, ((x0 + x1) / 2 * UM + tap.width * UM, (y0 + y1) / 2 * UM),
                          layer=l, texttype=d))
    return w


def array(cells: list, gcells: dict, tap: Cell, name: str, max_run_um: float = 12.0):
    """Three abutting rows of every cell; returns the gdstk cell and its width (nm)."""
    H = tap.template.height
    a = gdstk.Cell(name)
    logic = [c for c in cells if c.name != TAP]
    width = 0
    placed = []      # (cell name, row)
    for row, (y, flip) in enumerate(((0, False), (2 * H, True), (0, True))):
        x = 0
        run = 0
        a.add(_ref(gcells[TAP], x, y, flip_row=flip)); x += tap.width
        placed.append((TAP, row))
        for i, c in enumerate(logic):
            if run + c.width > nm(max_run_um):
                a.add(_ref(gcells[TAP], x, y, flip_row=flip)); x += tap.width; run = 0
                placed.append((TAP, row))
            mirror = (row == 0 and i % 2 == 1)
            a.add(_ref(gcells[c.name], x, y, flip_row=flip, mirror_x=mirror, width=c.width))
            x += c.width; run += c.width
            placed.append((c.name, row))
        a.add(_ref(gcells[TAP], x, y, flip_row=flip)); x += tap.width
        placed.append((TAP, row))
        width = max(width, x)
    # rail ports, so the array's LVS has pins to match (names as in signoff.array_cdl)
    l, d = layers()["met1"]["pin"]
    lt, dt = layers()["met1"]["label"]
    hw = nm(tap.template["rails"]["met1_width"]) // 2
    for name, y in (("VGND", 0), ("VPWR_A", H), ("VPWR_B", -H)):
        a.add(gdstk.rectangle((0, (y - hw) * UM), (tap.width * UM, (y + hw) * UM), layer=l, datatype=d))
        a.add(gdstk.Label(name, (tap.width / 2 * UM, y * UM), layer=lt, texttype=dt))
    return a, width, placed


def build_contexts(cells: list, tag: str):
    """gdstk cells for: each model cell, each wrap, the array, and a KLayout top that
    holds them all apart.  Returns (all gdstk cells, top name, array placement list)."""
    by = {c.name: c for c in cells}
    if TAP not in by:
        raise ValueError(f"{TAP} must be among the cells")
    tap = by[TAP]
    H = tap.template.height
    g = {c.name: to_gdstk(c) for c in cells}
    out = list(g.values())
    top = gdstk.Cell(f"{tag}__signoff")
    y = 0
    for c in cells:
        w = wrap(c, g[c.name], g[TAP], tap)
        out.append(w)
        top.add(gdstk.Reference(w, (0, y * UM)))
        y += 3 * H
    arr, _, placed = array(cells, g, tap, f"{tag}__array")
    out.append(arr)
    y += H
    top.add(gdstk.Reference(arr, (0, y * UM)))
    out.append(top)
    return out, top.name, placed
