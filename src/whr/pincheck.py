"""LEF/GDS pin check: every PIN RECT of lib/<t>/whr_<t>.lef lies on the cell's GDS.

For each MACRO of the LEF and each RECT of each PIN port, on its LEF layer L:
  * the GDS cell of the same name (build/<t>/signoff/<t>.gds) is flattened;
  * the shapes of L (drawing purpose) are merged into connected pieces.  pwell is not
    drawn in a cell (it is the substrate): its shape is the cell boundary (prBoundary
    235/4) plus the pwell pin shapes, minus nwell;
  * the pieces that touch a label of the pin's name (a metal's label or pin purpose), and
    every piece joined to them through an mcon or via cut inside both, transitively,
    are the pin's net on L (a pin labelled on li1 may have met1 and met2 shapes);
  * the RECT must be covered by the union of those pieces: RECT NOT union = empty.
A pwell RECT must in addition not overlap nwell (it would not be on the substrate).
Where the template's body pins have no geometry (lef.body_pins none), VPB / VNB must
have none.
Coordinates are compared in integer database units (1 nm), so there is no tolerance.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from .errors import WhrError
from .lef import BODY, LefMacro, _nm, parse_lef
from .rules import layers



def _polys(cell: gdstk.Cell, ld: tuple) -> list:
    return cell.get_polygons(depth=None, layer=ld[0], datatype=ld[1])


def _area(polys) -> float:
    return sum(p.area() for p in polys)


def _rect(x0, y0, x1, y1):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


def layer_shapes(cell: gdstk.Cell, lay: str, mac: LefMacro) -> list:
    lmap = layers()
    shapes = _polys(cell, lmap[lay]["drawing"])
    if lay != "pwell":
        return shapes
    box = _polys(cell, lmap["prBoundary"]["drawing"]) or [_rect(0, 0, *mac.size)]
    shapes = shapes + box + (_polys(cell, lmap[lay]["pin"]) if "pin" in lmap[lay] else [])
    nw = _polys(cell, lmap["nwell"]["drawing"])
    return gdstk.boolean(shapes, nw, "not", precision=1e-3)


STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"))    # lower metal, cut, upper metal


def _labelled(ps: list, labels: list, lay: str, name: str) -> tuple:
    """(the points of the labels `name` on layer lay (label or pin purpose), the indices of
    the pieces ps that hold one)."""
    lmap = layers()
    textld = {tuple(lmap[lay][pur]) for pur in ("label", "pin") if pur in lmap[lay]}
    pts = [lb.origin for lb in labels if lb.text == name and (lb.layer, lb.texttype) in textld]
    return pts, {k for k, pc in enumerate(ps) if any(pc.contain(pt) or _on_edge(pc, pt) for pt in pts)}


def net_pieces(cell: gdstk.Cell, name: str, pieces: dict, labels: list) -> dict:
    """{layer: [pieces of the net]}: the pieces of each metal layer that hold a label
    `name` (the layer's label or pin purpose), and every piece joined to them through a
    cut (mcon li1-met1, via met1-met2) that lies inside both, transitively."""
    lmap = layers()
    net = {lay: _labelled(ps, labels, lay, name)[1] for lay, ps in pieces.items()}
    cuts = {cut: [p.bounding_box() for p in _polys(cell, lmap[cut]["drawing"])]
            for _, cut, _ in STACK if cut in lmap}
    grew = True
    while grew:
        grew = False
        for lo, cut, hi in STACK:
            if lo not in pieces or hi not in pieces:
                continue
            for (x0, y0), (x1, y1) in cuts.get(cut, []):
                c = ((x0 + x1) / 2, (y0 + y1) / 2)
                a = [k for k, pc in enumerate(pieces[lo]) if pc.contain(c)]
                b = [k for k, pc in enumerate(pieces[hi]) if pc.contain(c)]
                if (set(a) & net[lo]) or (set(b) & net[hi]):
                    for lay, ks in ((lo, a), (hi, b)):
                        if not set(ks) <= net[lay]:
                            net[lay] |= set(ks)
                            grew = True
    return {lay: [pieces[lay][k] for k in sorted(ks)] for lay, ks in net.items()}


def check_cell(mac: LefMacro, cell: gdstk.Cell, body_pins: str = "well") -> list:
    """Problems (strings) of one macro against its GDS cell; [] when every RECT is on
    a shape of its layer connected to the pin's label.  body_pins 'none' (the template's
    lef.body_pins): VPB / VNB are named without geometry, and a RECT of theirs is a problem."""
    lmap = layers()
    problems = []
    labels = cell.get_labels(depth=None)
    metals = [lay for lay in ("li1", "met1", "met2") if lay in lmap]
    pieces = {}
    for lay in metals:
        shapes = layer_shapes(cell, lay, mac)
        pieces[lay] = gdstk.boolean(shapes, [], "or", precision=1e-3) if shapes else []
    for pin in mac.pins.values():
        body_none = pin.name in BODY and body_pins == "none"
        if body_none:
            if pin.rects:
                problems.append(f"{mac.name}/{pin.name}: {len(pin.rects)} RECT(s), but this template's "
                                f"body pins have no geometry (lef.body_pins none)")
            continue
        if not pin.rects:
            problems.append(f"{mac.name}/{pin.name}: PIN has no RECT")
        net = None
        for lay, *box in pin.rects:
            if lay not in lmap:
                problems.append(f"{mac.name}/{pin.name}: LEF layer {lay} not in rules/layers.yaml")
                continue
            if lay in pieces:
                net = net if net is not None else net_pieces(cell, pin.name, pieces, labels)
                on = net[lay]
                if not any(net.values()):
                    problems.append(f"{mac.name}/{pin.name}: no label '{pin.name}' on any metal in the GDS")
                    continue
            else:       # a well: its own label
                shapes = layer_shapes(cell, lay, mac)
                ps = gdstk.boolean(shapes, [], "or", precision=1e-3) if shapes else []
                pts, idx = _labelled(ps, labels, lay, pin.name)
                if not pts:
                    problems.append(f"{mac.name}/{pin.name}: no {lay} label '{pin.name}' in the GDS")
                    continue
                on = [ps[k] for k in sorted(idx)]
            r = _rect(*box)
            outside = gdstk.boolean(r, on, "not", precision=1e-3)
            a = _area(outside)
            if a > 0:
                problems.append(f"{mac.name}/{pin.name}: {lay} RECT "
                                f"{' '.join(f'{v / 1000:.3f}' for v in box)} not on its net's "
                                f"{lay} shapes ({a:.4f} um2 outside)")
            if lay == "pwell" and "nwell" in lmap:
                nw = _polys(cell, lmap["nwell"]["drawing"])
                ov = _area(gdstk.boolean(r, nw, "and", precision=1e-3)) if nw else 0
                if ov > 0:
                    problems.append(f"{mac.name}/{pin.name}: pwell RECT overlaps nwell ({ov:.4f} um2)")
    # the other way round: every pin label of the GDS is a PIN of the LEF
    for missing in sorted(gds_pin_names(cell) - set(mac.pins)):
        problems.append(f"{mac.name}/{missing}: labelled in the GDS but not a PIN of the LEF")
    return problems


def gds_pin_names(cell: gdstk.Cell) -> set:
    """The pin names labelled in a GDS cell (label purpose of a layer that has pins; a
    device's gate label, ending in ^, is not a pin)."""
    lmap = layers()
    pinld = {tuple(v["label"]) for v in lmap.values() if "label" in v and "pin" in v}
    return {lb.text for lb in cell.get_labels(depth=None)
            if (lb.layer, lb.texttype) in pinld and not lb.text.endswith("^")}


def _on_edge(poly, pt) -> bool:
    """A label on the boundary of a piece touches it (gdstk.contain excludes edges)."""
    x, y = pt
    for (x0, y0), (x1, y1) in zip(poly.points, list(poly.points[1:]) + [poly.points[0]]):
        cross = (x1 - x0) * (y - y0) - (y1 - y0) * (x - x0)
        if abs(cross) < 1e-9 and min(x0, x1) - 1e-9 <= x <= max(x0, x1) + 1e-9 \
                and min(y0, y1) - 1e-9 <= y <= max(y0, y1) + 1e-9:
            return True
    return False


def check(lef: Path, gds: Path, names: list | None = None, body_pins: str = "well") -> dict:
    """{cell: [problems]} for every MACRO of the LEF (or `names`, each of which must be
    in both the LEF and the GDS); body_pins as the template's lef.body_pins."""
    lef, gds = Path(lef), Path(gds)
    for p in (lef, gds):
        if not p.exists():
            raise WhrError(f"{p}: not found (run the sign-off and python -m whr.lib first)")
    macros = parse_lef(lef.read_text())
    cells = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-6).cells}
    names = names if names is not None else sorted(macros)
    out = {}
    for n in names:
        if n not in macros:
            raise WhrError(f"{lef}: no MACRO {n}")
        if n not in cells:
            raise WhrError(f"{gds}: no cell {n}")
        out[n] = check_cell(macros[n], cells[n], body_pins)
    return out


def pin_rect_count(lef: Path) -> int:
    return sum(len(p.rects) for m in parse_lef(Path(lef).read_text()).values()
               for p in m.pins.values())


def move_rect(lef_text: str, macro: str, pin: str, dx_nm: int, dy_nm: int = 0) -> str:
    """A LEF copy with the first RECT of `pin` in `macro` shifted (for must-fail tests)."""
    m = re.search(rf"^MACRO {re.escape(macro)}\b.*?^END {re.escape(macro)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise WhrError(f"no MACRO {macro}")
    block = m[0]
    p = re.search(rf"^\s*PIN {re.escape(pin)}\s*$.*?^\s*END {re.escape(pin)}\s*$", block, re.M | re.S)
    if not p:
        raise WhrError(f"MACRO {macro}: no PIN {pin}")
    r = re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", p[0])
    x0, y0, x1, y1 = (_nm(v) for v in r.groups())
    new = (f"RECT {(x0 + dx_nm) / 1000:.3f} {(y0 + dy_nm) / 1000:.3f} "
           f"{(x1 + dx_nm) / 1000:.3f} {(y1 + dy_nm) / 1000:.3f}")
    pin_text = p[0][:r.start()] + new + p[0][r.end():]
    block = block[:p.start()] + pin_text + block[p.end():]
    return lef_text[:m.start()] + block + lef_text[m.end():]
