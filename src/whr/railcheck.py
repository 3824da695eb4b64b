"""The platform's power grid and taps over a cell: the rail keep-out (SPEC.md 2.1) and the
tap gap (SPEC.md 2.2).

Rail keep-out: no met2, via1 or via2 of a cell near a rail's centre line.

A standard cell is placed at any site of a row, and the platform's power grid drops a
met1->met4 via stack wherever a met4 strap crosses a met1 rail, with met2 and met3 pads as
high as the followpin stripe (0.48 um) centred on the rail.  So no met2, via1 (`via`) or
via2 shape of a cell may come nearer than rules pdn.rail_keepout (0.38 um = 0.24 + m2.2)
to the centre line of any of its rails (y = 0, the template's row height, twice it in a
double-height cell).  A shape is measured by its y extent: its distance to the line is
max(y0 - yc, yc - y1, 0), and it fails when that is below the keep-out.

Tap gap: the platform's tapcell.tcl (`tapcell -distance 14`) puts a tap every 2 x d sites
in a row and offsets the next row by d sites (d = rules pdn.tap_distance snapped down to
whole sites); a tap is one site wide.  A cell is placed only where no tap is: one row high
it must fit the 2 d - 1 sites between two taps of its row, two rows high the d - 1 sites
between a tap of one row and the next tap of the other.

Usage: python -m whr.railcheck hd272   (the sign-off GDS build/<t>/signoff/<t>.gds)
Exit 1 when a cell has a shape in the band or is wider than the tap gap.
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


def outline(cell: gdstk.Cell, nm_per_unit: float = 1) -> tuple:
    """(x0, y0, x1, y1) in nm of a cell: the union of its boundary rectangles (one per row),
    else its bounding box."""
    bl, bd = layers()["prBoundary"]["drawing"]
    boxes = [p.bounding_box() for p in cell.get_polygons(depth=None, layer=bl, datatype=bd)] \
        or [cell.bounding_box()]
    x0, y0 = (min(b[0][k] for b in boxes) for k in (0, 1))
    x1, y1 = (max(b[1][k] for b in boxes) for k in (0, 1))
    return tuple(round(v * nm_per_unit) for v in (x0, y0, x1, y1))


def band_gap(y0: int, y1: int, yc: int) -> int:
    """How far the y extent y0..y1 stays from a rail's centre line at yc (0: across it)."""
    return max(y0 - yc, yc - y1, 0)


def cell_problems(cell: gdstk.Cell, row_h: int, nm_per_unit: float = 1) -> list:
    """'<cell>: <layer> y0..y1 (x0..x1) is d um from the <net> rail at y = yc (< keep-out)'
    for every met2 / via / via2 shape of the cell in a band (its coordinates times
    nm_per_unit are nm: 1 for a GDS read in nm, 1000 for gdstk's um)."""
    keep = rules()("pdn.rail_keepout")
    lmap = layers()
    height = outline(cell, nm_per_unit)[3]
    out = []
    for lay in LAYERS:
        if lay not in lmap:
            continue
        l, d = lmap[lay]["drawing"]
        for p in cell.get_polygons(depth=None, layer=l, datatype=d):
            (x0, y0), (x1, y1) = p.bounding_box()
            x0, y0, x1, y1 = (round(v * nm_per_unit) for v in (x0, y0, x1, y1))
            for yc, net in rails(height, row_h):
                gap = band_gap(y0, y1, yc)
                if gap < keep:
                    out.append(f"{cell.name}: {lay} y {y0 / 1000:.3f}..{y1 / 1000:.3f} "
                               f"(x {x0 / 1000:.3f}..{x1 / 1000:.3f}) is {gap / 1000:.3f} um from the "
                               f"{net} rail at y = {yc / 1000:.3f} (keep-out {keep / 1000:.3f})")
    return out


def tap_gap(t, rows: int) -> int:
    """The most sites a cell `rows` rows high may span between the platform's taps."""
    d = rules()("pdn.tap_distance") // t.site_width
    return 2 * d - 1 if rows == 1 else d - 1


def wider_than_gap(t, width: int, height: int) -> tuple | None:
    """(sites, rows, gap) of a cell width x height nm that is wider than tap_gap(), else None."""
    sites, rows = round(width / t.site_width), max(1, round(height / t.height))
    gap = tap_gap(t, rows)
    return (sites, rows, gap) if sites > gap else None


def too_wide(t, cell: gdstk.Cell, nm_per_unit: float = 1) -> str | None:
    """'<cell>: n sites wide, k rows high: the platform's taps leave m sites' for a cell wider
    than tap_gap()."""
    x0, y0, x1, y1 = outline(cell, nm_per_unit)
    wide = wider_than_gap(t, x1 - x0, y1 - y0)
    if wide is None:
        return None
    sites, rows, gap = wide
    return (f"{cell.name}: {sites} sites wide, {rows} row{'s' if rows > 1 else ''} high: the platform's "
            f"taps leave {gap} sites (SPEC.md 2.2)")


def read_cells(gds: Path, names: list) -> dict:
    """{name: gdstk cell} of the named cells of a GDS (nm units)."""
    gds = Path(gds)
    if not gds.exists():
        raise WhrError(f"{gds}: not found (run python -m whr.signoff first)")
    cells = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-9).cells}
    missing = [n for n in names if n not in cells]
    if missing:
        raise WhrError(f"{gds}: no cell {missing[0]}")
    return {n: cells[n] for n in names}


def check(gds: Path, names: list, row_h: int) -> dict:
    """{cell: [problems]} of the rail keep-out for the named cells of a GDS."""
    return {n: cell_problems(c, row_h) for n, c in read_cells(gds, names).items()}


def check_taps(gds: Path, names: list, t) -> dict:
    """{cell: problem or None} of the tap gap for the named cells of a GDS."""
    return {n: too_wide(t, c) for n, c in read_cells(gds, names).items()}


def main(argv=None) -> int:
    from . import library
    from .template import Template
    argv = argv if argv is not None else sys.argv[1:]
    try:
        t = Template.load(argv[0] if argv else "hd272")
        cells = read_cells(ROOT / "build" / t.name / "signoff" / f"{t.name}.gds", library.cell_names())
    except WhrError as e:
        print(f"whr railcheck: {e}", file=sys.stderr)
        return 2
    res = {n: cell_problems(c, t.height) for n, c in cells.items()}
    taps = {n: too_wide(t, c) for n, c in cells.items()}
    bad = {n: p for n, p in res.items() if p}
    wide = {n: p for n, p in taps.items() if p}
    for n, ps in sorted(res.items()):
        print(f"{n:22s} {'pass' if not ps else f'{len(ps)} shapes in the band'}"
              f"{'; ' + taps[n] if taps[n] else ''}")
    for ps in bad.values():
        for p in ps[:3]:
            print("  " + p)
    print(f"rail keep-out {t.name}: {len(res) - len(bad)} of {len(res)} cells pass")
    print(f"tap gap {t.name} ({tap_gap(t, 1)} sites one row high, {tap_gap(t, 2)} two): "
          f"{len(taps) - len(wide)} of {len(taps)} cells fit")
    return 1 if bad or wide else 0


if __name__ == "__main__":
    sys.exit(main())
