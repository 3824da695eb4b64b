"""The rail keep-out: no met2, via1 or via2 of a cell near a rail's centre line (SPEC.md 2.1).

A standard cell is placed at any site of a row, and the platform's power grid drops a
met1->met4 via stack wherever a met4 strap crosses a met1 rail, with met2 and met3 pads as
high as the followpin stripe (0.48 um) centred on the rail.  So no met2, via1 (`via`) or
via2 shape of a cell may come nearer than rules pdn.rail_keepout (0.38 um = 0.24 + m2.2)
to the centre line of any of its rails (y = 0, the template's row height, twice it in a
double-height cell).  A shape is measured by its y extent: its distance to the line is
max(y0 - yc, yc - y1, 0), and it fails when that is below the keep-out.

Usage: python -m whr.railcheck hd272   (the sign-off GDS build/<t>/signoff/<t>.gds)
Exit 1 when a cell has a shape in the band.
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from .errors import WhrError
from .rules import layers, rules

ROOT = Path(__file__).resolve().parents[2]
LAYERS = ("met2", "via", "via2")       # the layers a via stack's pads and cuts occupy


def rails(height: int, row_h: int) -> list:
    """[(y, net)] of a cell's rail centre lines (VGND at y = 0, alternating)."""
    n = round(height / row_h)
    return [(k * row_h, "VGND" if k % 2 == 0 else "VPWR") for k in range(n + 1)]


def cell_problems(cell: gdstk.Cell, row_h: int, nm_per_unit: float = 1) -> list:
    """'<cell>: <layer> y0..y1 (x0..x1) is d um from the <net> rail at y = yc (< keep-out)'
    for every met2 / via / via2 shape of the cell in a band (its coordinates times
    nm_per_unit are nm: 1 for a GDS read in nm, 1000 for gdstk's um)."""
    keep = rules()("pdn.rail_keepout")
    lmap = layers()
    bl, bd = lmap["prBoundary"]["drawing"]
    box = cell.get_polygons(depth=None, layer=bl, datatype=bd) or [gdstk.rectangle(*cell.bounding_box())]
    height = round(max(p.bounding_box()[1][1] for p in box) * nm_per_unit)
    out = []
    for lay in LAYERS:
        if lay not in lmap:
            continue
        l, d = lmap[lay]["drawing"]
        for p in cell.get_polygons(depth=None, layer=l, datatype=d):
            (x0, y0), (x1, y1) = p.bounding_box()
            x0, y0, x1, y1 = (round(v * nm_per_unit) for v in (x0, y0, x1, y1))
            for yc, net in rails(height, row_h):
                gap = max(y0 - yc, yc - y1, 0)
                if gap < keep:
                    out.append(f"{cell.name}: {lay} y {y0 / 1000:.3f}..{y1 / 1000:.3f} "
                               f"(x {x0 / 1000:.3f}..{x1 / 1000:.3f}) is {gap / 1000:.3f} um from the "
                               f"{net} rail at y = {yc / 1000:.3f} (keep-out {keep / 1000:.3f})")
    return out


def check(gds: Path, names: list, row_h: int) -> dict:
    """{cell: [problems]} for the named cells of a GDS (nm units)."""
    gds = Path(gds)
    if not gds.exists():
        raise WhrError(f"{gds}: not found (run python -m whr.signoff first)")
    cells = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-9).cells}
    missing = [n for n in names if n not in cells]
    if missing:
        raise WhrError(f"{gds}: no cell {missing[0]}")
    return {n: cell_problems(cells[n], row_h) for n in names}


def main(argv=None) -> int:
    from . import library
    from .template import Template
    argv = argv if argv is not None else sys.argv[1:]
    try:
        t = Template.load(argv[0] if argv else "hd272")
        res = check(ROOT / "build" / t.name / "signoff" / f"{t.name}.gds", library.cell_names(), t.height)
    except WhrError as e:
        print(f"whr railcheck: {e}", file=sys.stderr)
        return 2
    bad = {n: p for n, p in res.items() if p}
    for n, ps in sorted(res.items()):
        print(f"{n:22s} {'pass' if not ps else f'{len(ps)} shapes in the band'}")
    for ps in bad.values():
        for p in ps[:3]:
            print("  " + p)
    print(f"rail keep-out {t.name}: {len(res) - len(bad)} of {len(res)} cells pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
