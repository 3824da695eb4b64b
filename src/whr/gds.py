"""GDS writer (gdstk, 1 nm database unit) for the cell model; layer numbers from rules/layers.yaml."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .atomic import staged
from .layout import Cell
from .rules import layers

UM = 1e-3   # model nm -> gdstk um


def to_gdstk(cell: Cell) -> gdstk.Cell:
    lmap = layers()
    g = gdstk.Cell(cell.name)
    for r in cell.rects:
        l, d = lmap[r.layer]["drawing"]
        g.add(gdstk.rectangle((r.x0 * UM, r.y0 * UM), (r.x1 * UM, r.y1 * UM), layer=l, datatype=d))
    for lab in cell.labels:
        l, d = lmap[lab.layer]["label"]
        g.add(gdstk.Label(lab.text, (lab.x * UM, lab.y * UM), layer=l, texttype=d))
    for p in cell.pins:
        l, d = lmap[p.layer]["pin"]
        x0, y0, x1, y1 = p.rect
        g.add(gdstk.rectangle((x0 * UM, y0 * UM), (x1 * UM, y1 * UM), layer=l, datatype=d))
        l, d = lmap[p.layer]["label"]
        g.add(gdstk.Label(p.name, ((x0 + x1) / 2 * UM, (y0 + y1) / 2 * UM), layer=l, texttype=d))
    return g


def write_library(cells, path, extra=()) -> Path:
    """Write gdstk cells (model cells are converted) into one GDS, atomically."""
    lib = gdstk.Library("whr", unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(to_gdstk(c) if isinstance(c, Cell) else c)
    for c in extra:
        lib.add(c)
    return atomic_write_gds(lib, path)


def atomic_write_gds(lib: gdstk.Library, path) -> Path:
    """gdstk writes a temporary file beside `path`, renamed over it once whole (removed
    if the write fails)."""
    path = Path(path)
    with staged(path) as tmp:
        lib.write_gds(str(tmp))
    return path
