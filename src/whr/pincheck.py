"""LEF/GDS pin check: every PIN RECT of lib/<t>/whr_<t>.lef lies on the cell's GDS.

For each MACRO of the LEF and each RECT of each PIN port, on its LEF layer L:
  * the GDS cell of the same name (build/<t>/signoff/<t>.gds) is flattened;
  * the shapes of L (drawing purpose) are merged into connected pieces.  pwell is not
    drawn in a cell (it is the substrate): its shape is the cell boundary (prBoundary
    235/4) plus the pwell pin shapes, minus nwell;
  * the pieces that touch a label of the pin's name (L's label or pin purpose) are the
    pin's net on L;
  * the RECT must be covered by the union of those pieces: RECT NOT union = empty.
A pwell RECT must in addition not overlap nwell (it would not be on the substrate).
Coordinates are compared in integer database units (1 nm), so there is no tolerance.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .errors import WhrError
from .rules import layers



@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1) in nm


@dataclass
class LefMacro:
    name: str
    size: tuple = (0, 0)
    pins: dict = field(default_factory=dict)


def _nm(v: str) -> int:
    return int(round(float(v) * 1000))


def parse_lef(text: str) -> dict:
    """{macro name: LefMacro} with PIN port RECTs (OBS is skipped)."""
    macros, mac, pin, layer, in_port = {}, None, None, None, False
    for raw in text.splitlines():
        tok = raw.replace(";", " ; ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            mac = macros[tok[1]] = LefMacro(tok[1])
        elif mac is None:
            continue
        elif k == "SIZE":
            mac.size = (_nm(tok[1]), _nm(tok[3]))
        elif k == "PIN":
            pin = mac.pins[tok[1]] = LefPin(tok[1])
        elif k == "DIRECTION" and pin:
            pin.direction = tok[1]
        elif k == "USE" and pin:
            pin.use = tok[1]
        elif k == "PORT" and pin:
            in_port = True
        elif k == "LAYER" and in_port:
            layer = tok[1]
        elif k == "RECT" and in_port:
            nums = [t for t in tok[1:] if t not in (";", "MASK")]
            if len(nums) != 4:
                raise WhrError(f"LEF MACRO {mac.name} PIN {pin.name}: bad RECT '{raw.strip()}'")
            pin.rects.append((layer, *(_nm(v) for v in nums)))
        elif k in ("POLYGON",) and in_port:
            raise WhrError(f"LEF MACRO {mac.name} PIN {pin.name}: POLYGON ports are not checked")
        elif k == "END":
            if len(tok) > 1 and pin and tok[1] == pin.name:
                pin, in_port = None, False
            elif len(tok) > 1 and tok[1] == mac.name:
                mac, pin, in_port = None, None, False
            elif in_port and (len(tok) == 1 or tok[1] == ";"):
                in_port = False
    return macros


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


def check_cell(mac: LefMacro, cell: gdstk.Cell) -> list:
    """Problems (strings) of one macro against its GDS cell; [] when every RECT is on
    a shape of its layer connected to the pin's label."""
    lmap = layers()
    problems = []
    labels = cell.get_labels(depth=None)
    for pin in mac.pins.values():
        if not pin.rects:
            problems.append(f"{mac.name}/{pin.name}: PIN has no RECT")
        for lay, *box in pin.rects:
            if lay not in lmap:
                problems.append(f"{mac.name}/{pin.name}: LEF layer {lay} not in rules/layers.yaml")
                continue
            shapes = layer_shapes(cell, lay, mac)
            pieces = gdstk.boolean(shapes, [], "or", precision=1e-3) if shapes else []
            textld = {tuple(lmap[lay][pur]) for pur in ("label", "pin") if pur in lmap[lay]}
            pts = [lb.origin for lb in labels
                   if lb.text == pin.name and (lb.layer, lb.texttype) in textld]
            if not pts:
                problems.append(f"{mac.name}/{pin.name}: no {lay} label '{pin.name}' in the GDS")
                continue
            net = [pc for pc in pieces if any(pc.contain(pt) or _on_edge(pc, pt) for pt in pts)]
            r = _rect(*box)
            outside = gdstk.boolean(r, net, "not", precision=1e-3)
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
    pinld = {tuple(v[pur]) for v in lmap.values() for pur in ("label",) if pur in v and "pin" in v}
    gds_pins = {lb.text for lb in labels if (lb.layer, lb.texttype) in pinld and not lb.text.endswith("^")}
    for missing in sorted(gds_pins - set(mac.pins)):
        problems.append(f"{mac.name}/{missing}: labelled in the GDS but not a PIN of the LEF")
    return problems


def _on_edge(poly, pt) -> bool:
    """A label on the boundary of a piece touches it (gdstk.contain excludes edges)."""
    x, y = pt
    for (x0, y0), (x1, y1) in zip(poly.points, list(poly.points[1:]) + [poly.points[0]]):
        cross = (x1 - x0) * (y - y0) - (y1 - y0) * (x - x0)
        if abs(cross) < 1e-9 and min(x0, x1) - 1e-9 <= x <= max(x0, x1) + 1e-9 \
                and min(y0, y1) - 1e-9 <= y <= max(y0, y1) + 1e-9:
            return True
    return False


def check(lef: Path, gds: Path, names: list | None = None) -> dict:
    """{cell: [problems]} for every MACRO of the LEF (or `names`, each of which must be
    in both the LEF and the GDS)."""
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
        out[n] = check_cell(macros[n], cells[n])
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
