"""The LEF abstract of a cell, in the kit's style (SPEC.md, "LEF abstracts").

Magic writes, for every cell of the sign-off (`lef write`, without -hide), each pin as
all the geometry of its net and every other net's geometry as OBS.  From that and the
cell's GDS this module writes the abstract a router is given:

  * a signal pin: the li1/met1/met2 of its own net joined to its label through metal and
    cuts, inside the footprint of its escapes' via stacks (whr.escape.at_escapes: where
    a block's router can stack vias up to met3, SPEC.md 1.2); the net's metal farther
    than the spacing rule from them is an obstruction, the metal between written as
    neither; a piece of the net reached only through poly (a gate line carried under a
    double-height cell's shared rail, chains.rail_joins) is an obstruction, as the kit
    writes a pin's far side;
  * a clock pin (a latch's enable, whr.verilog.clock_pins; its Liberty says `clock : true`):
    USE CLOCK, as the kit writes its latches' GATE and its flip-flops' CLK;
  * VPWR / VGND: their met1 rails (and any other met1 of the net); their li1 and met2
    are obstructions, as in the kit's cells;
  * VPB / VNB: as the kit's cells of the row the template abuts (template `lef.body_pins`):
    `well`, the nwell / pwell shapes (sky130_fd_sc_hd; its tech LEF has both layers), or
    `none`, the pin named without geometry (sky130_fd_sc_hs's tech LEF has no well layer,
    and OpenROAD drops a PORT on an unknown layer, ODB-0176);
  * OBS: the li1/met1/met2 of every other net and of the supplies off their rails, and
    every mcon and via cut of the cell (so that a router keeps ct.2 / via.2 from them);
    never a shape over a pin's own metal;
  * every coordinate on the manufacturing grid (0.005 um), else an error.

library_lef(t, names) is the whole library LEF: lib/<t>/whr_<t>.lef (whr.lib, whr.views)
and the block's platform (block/flow.py) are this text.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from .errors import WhrError
from .lef import BODY, RAILS, LefMacro, LefPin, macro_text, off_grid, parse_lef, port_order
from .pincheck import _rect, gds_pin_names, layer_shapes, net_pieces
from .escape import at_escapes
from .rules import layers
from .verilog import clock_pins

ROOT = Path(__file__).resolve().parents[2]
ROUTING = ("li1", "met1", "met2")      # the metal layers our cells draw (layers.yaml)
CUTS = ("mcon", "via")                 # their cuts
ORDER = {lay: k for k, lay in enumerate(ROUTING + CUTS)}


def _sorted(rects: list) -> list:
    return sorted(set(rects), key=lambda r: (ORDER.get(r[0], 99), r[1:]))


def cut_rects(cell: gdstk.Cell) -> list:
    """Every mcon / via cut of the cell, as (layer, x0, y0, x1, y1) in nm."""
    lmap, out = layers(), []
    for lay in CUTS:
        l, d = lmap[lay]["drawing"]
        for p in cell.get_polygons(depth=None, layer=l, datatype=d):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((lay, *(int(round(v * 1000)) for v in (x0, y0, x1, y1))))
    return out


def abstract(raw: LefMacro, cell: gdstk.Cell, body_pins: str, clocks=()) -> LefMacro:
    """The kit-style abstract of one cell from Magic's net-resolved LEF and its GDS; the
    pins `clocks` (whr.verilog.clock_pins) are written USE CLOCK."""
    if body_pins not in ("well", "none"):
        raise WhrError(f"lef.body_pins: {body_pins!r} is neither 'well' nor 'none'")
    obs = [r for r in raw.obs if r[0] in ROUTING]
    pieces = {lay: gdstk.boolean(layer_shapes(cell, lay, raw), [], "or", precision=1e-3) for lay in ROUTING}
    labels = cell.get_labels(depth=None)
    pins = {}
    for p in raw.pins.values():
        q = LefPin(p.name, p.direction, p.use, p.shape, list(p.attrs))
        if p.name in RAILS:
            q.rects = [r for r in p.rects if r[0] == "met1"]
            obs += [r for r in p.rects if r[0] in ROUTING and r[0] != "met1"]
            if not q.rects:
                raise WhrError(f"{raw.name}/{p.name}: no met1 rail")
        elif p.name in BODY:
            q.rects = [r for r in p.rects if r[0] == BODY[p.name]] if body_pins == "well" else []
        else:
            net = net_pieces(cell, p.name, pieces, labels)
            mine = lambda r: not gdstk.boolean(_rect(*r[1:]), net[r[0]], "not", precision=1e-3)
            q.rects = [r for r in p.rects if r[0] in ROUTING and mine(r)]
            obs += [r for r in p.rects if r[0] in ROUTING and not mine(r)]
            if not q.rects:
                raise WhrError(f"{raw.name}/{p.name}: no li1/met1/met2 shape of its net")
        q.rects = _sorted(q.rects)
        pins[p.name] = q
    # a latch's enable: USE CLOCK, as the kit writes GATE and CLK (Magic writes SIGNAL)
    for n in clocks:
        if n not in pins:
            raise WhrError(f"{raw.name}: clock pin {n} is not a pin of its LEF")
        pins[n].use = "CLOCK"
    # a cell that ties its wells to the rails (the tap) has VPB / VNB on the rails' nets:
    # Magic writes them into VPWR / VGND; the abstract keeps every port of the cell
    for b in sorted(set(BODY) & gds_pin_names(cell) - set(pins)):
        well = [r for p in raw.pins.values() for r in p.rects if r[0] == BODY[b]]
        pins[b] = LefPin(b, "INOUT", "POWER" if b == "VPB" else "GROUND",
                         rects=_sorted(well) if body_pins == "well" else [])
    order = port_order(pins)
    mac = LefMacro(raw.name, raw.size, raw.cls, raw.foreign or raw.name, raw.origin, raw.symmetry,
                   raw.site, {n: pins[n] for n in order}, _sorted(obs + cut_rects(cell)))
    bad = off_grid(mac)
    if bad:
        raise WhrError(f"{raw.name}: {len(bad)} LEF shapes off the 5 nm grid, e.g. {bad[0]}")
    return mac


def covered_pins(mac: LefMacro) -> list:
    """[(pin, layer)] where an OBS rectangle overlaps a signal pin's own shape on the
    same layer (a blanket obstruction: the router may not land there)."""
    out = []
    for p in mac.pins.values():
        if p.name in RAILS or p.name in BODY:
            continue
        for lay, *a in p.rects:
            if any(o[0] == lay and o[1] < a[2] and a[0] < o[3] and o[2] < a[3] and a[1] < o[4]
                   for o in mac.obs):
                out.append((p.name, lay))
    return sorted(set(out))


HEADER = """\
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""


def library_lef(tname: str, names: list, sign: Path | None = None) -> str:
    """The LEF of `names` from the sign-off of template `tname` (build/<t>/signoff: Magic's
    lef/<cell>.lef and <t>.gds)."""
    from .template import Template
    t = Template.load(tname)
    sign = Path(sign) if sign else ROOT / "build" / t.name / "signoff"
    gds = sign / f"{t.name}.gds"
    if not gds.exists():
        raise WhrError(f"{gds}: not found (run python -m whr.signoff {t.name} first)")
    cells = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-6).cells}
    parts = [HEADER]
    for n in names:
        p = sign / "lef" / f"{n}.lef"
        if not p.exists():
            raise WhrError(f"{p}: LEF missing (run the sign-off first)")
        raw = parse_lef(p.read_text()).get(n)
        if raw is None:
            raise WhrError(f"{p}: no MACRO {n}")
        if n not in cells:
            raise WhrError(f"{gds}: no cell {n}")
        mac = abstract(raw, cells[n], t["lef"]["body_pins"], clock_pins(n))
        parts.append(macro_text(at_escapes(mac, t)))
    return "\n".join(parts) + "\nEND LIBRARY\n"
