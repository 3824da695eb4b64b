"""Sign-off contexts: every cell between two taps, and an abutment array.

The array has three rows that share rails (row 0 as drawn, row 1 flipped above sharing
VPWR, row 2 flipped below sharing VGND); row 0 mirrors every second cell in X, and
taps are inserted so no diffusion is further than the tap distance from a tap.
Double-height cells go in two more row pairs above (pair 3 as drawn on row 1's VGND,
pair 4 mirrored above it), with a tap in each of their rows.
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
    H = tap.template.height
    w.add(_ref(g, tap.width, 0))
    for x in (0, tap.width + cell.width):
        w.add(_ref(gtap, x, 0))
        if cell.rows == 2:                       # the upper row of a double-height cell
            w.add(_ref(gtap, x, 2 * H, flip_row=True))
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
    logic = [c for c in cells if c.name != TAP and c.rows == 1]
    double = [c for c in cells if c.rows == 2]
    width = 0
    placed = []      # (cell name, row)

    def taps(x, y, flip, row, n):
        # one tap per row the cell spans: a pair flipped as a whole has its upper tap as
        # drawn and its lower one flipped
        for k in range(n):
            ty, tflip = y, flip
            if k == 1:                      # the pair's second row, mirrored against the first
                ty, tflip = (y - 2 * H, False) if flip else (y + 2 * H, True)
            a.add(_ref(gcells[TAP], x, ty, flip_row=tflip))
            placed.append((TAP, row))

    rows = [(0, False, logic, 1), (2 * H, True, logic, 1), (0, True, logic, 1)]
    if double:
        rows += [(2 * H, False, double, 2), (6 * H, True, double, 2)]
    for row, (y, flip, members, n) in enumerate(rows):
        x = 0
        run = 0
        taps(x, y, flip, row, n); x += tap.width
        for i, c in enumerate(members):
            if run + c.width > nm(max_run_um):
                taps(x, y, flip, row, n); x += tap.width; run = 0
            mirror = (row in (0, 3) and i % 2 == 1)
            a.add(_ref(gcells[c.name], x, y, flip_row=flip, mirror_x=mirror, width=c.width))
            x += c.width; run += c.width
            placed.append((c.name, row))
        taps(x, y, flip, row, n); x += tap.width
        width = max(width, x)
    # rail ports, so the array's LVS has pins to match (names as in signoff.array_cdl)
    l, d = layers()["met1"]["pin"]
    lt, dt = layers()["met1"]["label"]
    hw = nm(tap.template["rails"]["met1_width"]) // 2
    ports = [("VGND", 0), ("VPWR_A", H), ("VPWR_B", -H)]
    if double:
        ports += [("VPWR_C", 3 * H), ("VPWR_D", 5 * H)]
    for name, y in ports:
        a.add(gdstk.rectangle((0, (y - hw) * UM), (tap.width * UM, (y + hw) * UM), layer=l, datatype=d))
        a.add(gdstk.Label(name, (tap.width / 2 * UM, y * UM), layer=lt, texttype=dt))
    return a, width, placed


def build_contexts(cells: list, tag: str, with_array: bool = True):
    """gdstk cells for: each model cell, each wrap, the array (unless with_array is
    False: whr.signoff.drc), and a KLayout top that holds them all apart.  Returns (all
    gdstk cells, top name, array placement list)."""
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
    placed = []
    if with_array:
        arr, _, placed = array(cells, g, tap, f"{tag}__array")
        out.append(arr)
        y += H
        top.add(gdstk.Reference(arr, (0, y * UM)))
    out.append(top)
    return out, top.name, placed
