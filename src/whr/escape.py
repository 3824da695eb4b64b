"""Pin escape: a point of every signal pin where a block's router can stack vias straight up.

OpenROAD's pin access (whr.pinaccess) finds an access point for every pin of every cell, but
in a routed block a pin whose every access point is hemmed in by the cell's own met1 and met2
leaves the detailed router a violation it cannot repair (SPEC.md 1.2).  So every signal pin
must also have an escape: a point p

  * on a track crossing of the template's platform (x on a met2 track, grids.met2; y on a
    met1 track, grids.met1), where a router's track search lands (both grids are
    symmetric in the cell, so the point stays on them in every orientation); a pin of li1
    alone, as the kit's, may also escape at the centre of one of its shapes;
  * on the pin's li1, met1 or met2 (from li1 the mcon's li1 pad, the cut: li1 encloses
    mcon by 0, li.3 from every other li1),
  * where the stack mcon (li1 only) + via1 + via2 (from met2 the via2 alone), in the
    platform's via geometry (tech LEF L1M1_PR, M1M2_PR, M2M3_PR: rules mcon.*,
    met1.enclose_mcon*, via.*, met2.enclose_via*, via2.*) fits among the cell's other nets:
    the mcon and via1 as the default vias (those OpenROAD's pin access drops on a pin),
    the via2 either way round and on the via1 or a track above or below it; the via1 on
    the point, or for an li1 pin also a met1 track above or below it; its met1 pads m1.2
    from every other met1, its met2 pads m2.2 from every other met2, its mcon ct.2 and its
    via1 via.2 from every cut it does not coincide with, and its met2 outside the rail
    keep-out (pdn.rail_keepout, SPEC.md 2.1).

met3 is never drawn in a cell, so from the via2 the router leaves on met3 in any direction.
`stack(r)` is the via geometry the cell router reserves (whr.autoroute); `escapes()` is the
check, on a LEF macro (`check`, `python -m whr.escape <t>`) or on the router's own shapes.
"""
from __future__ import annotations

import sys
from pathlib import Path

from .autoroute import slabs
from .errors import WhrError
from .lef import parse_lef
from .rules import rules
from .template import Template
from .tools import check_main

ROOT = Path(__file__).resolve().parents[2]
SIGNAL = ("SIGNAL", "CLOCK")
GRID_NM = 5             # the manufacturing grid: an escape's coordinates stay on it


def _gap(a, b) -> float:
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return (dx * dx + dy * dy) ** 0.5


def _box(x, y, h):
    return (x - h[0], y - h[1], x + h[0], y + h[1])


def _turn(h):
    return (h[1], h[0])


def stack(r=None) -> dict:
    """Half sizes (x, y) in nm of the default stack's shapes: cuts and pads, as the
    platform's default vias (the long side of each pad as the tech LEF draws it)."""
    r = r or rules()
    ms, vs, v2 = r("mcon.size") // 2, r("via.size") // 2, r("via2.size") // 2
    return {"mcon": (ms, ms),
            "mcon_m1": (ms + r("met1.enclose_mcon_1dir"), ms + r("met1.enclose_mcon")),
            "via1": (vs, vs),
            "via1_m1": (vs + r("via.met1_enclose_1dir"), vs + r("via.met1_enclose")),
            "via1_m2": (vs + r("met2.enclose_via"), vs + r("met2.enclose_via_1dir")),
            "via2_m2": (v2 + r("via2.met2_enclose"), v2 + r("via2.met2_enclose_1dir"))}


def configs(steps=(0,), jog1: bool = True):
    """The ways of stacking, (via2 y offset from the via1, mcon pad, via1 met1 pad, via1
    met2 pad, via2 met2 pad turns, via1 y offset from the point), stacked first: the mcon
    and the via1 as the tech LEF's default vias (L1M1_PR, M1M2_PR: the vias OpenROAD's pin
    access drops on a pin, which finds no access up where only a turned one would fit, as
    at whr__dice_1's Q on hd272), the via2, which the router places along its met2, either
    way round; each step (a met1 jog to the via1, a met2 jog to the via2) by `steps`;
    jog1 False: the via1 on the point (where pin access must find a way up)."""
    return ((d2, 0, 0, 0, o2, d1) for d1 in (steps if jog1 else (0,)) for d2 in steps for o2 in (0, 1))


def shapes(x, y, cfg, start: str, r=None) -> dict:
    """The stack's shapes at (x, y) in one configuration, from the pin's `start` layer
    (li1: mcon + via1 + via2; met1: via1 + via2; met2: the via2 alone): {'met1': [...],
    'met2': [...], 'mcon': box or None, 'via': box or None}."""
    r = r or rules()
    s = stack(r)
    dy, om, o1, o12, o2, dy1 = cfg
    t = lambda h, o: _turn(h) if o else h
    if start == "met2":
        return {"met1": [], "met2": [_box(x, y, t(s["via2_m2"], o2))], "mcon": None, "via": None}
    w1, w2 = r("met1.width") // 2, r("met2.width") // 2
    li = start == "li1"
    y1, y2 = y + dy1, y + dy1 + dy
    return {"met1": [_box(x, y1, t(s["via1_m1"], o1)), (x - w1, min(y, y1), x + w1, max(y, y1))]
            + ([_box(x, y, t(s["mcon_m1"], om))] if li else []),
            "met2": [_box(x, y1, t(s["via1_m2"], o12)), _box(x, y2, t(s["via2_m2"], o2)),
                     (x - w2, min(y1, y2), x + w2, max(y1, y2))],
            "mcon": _box(x, y, s["mcon"]) if li else None, "via": _box(x, y1, s["via1"])}


def rail_clear(sh: dict, rails_y: list, r=None) -> bool:
    """Is the stack's met2 outside the rail keep-out (SPEC.md 2.1)?"""
    keep = (r or rules())("pdn.rail_keepout")
    return all(max(b[1] - yc, yc - b[3], 0) >= keep for b in sh["met2"] for yc in rails_y)


def fit(x, y, start: str, others: dict, rails_y: list, r=None, steps=(0,), jog1: bool = True):
    """The first stack configuration (configs()) that fits at (x, y), from the pin's
    `start` layer (li1, met1, met2), or None.
    others: {'li1': [rect], 'met1': [...], 'met2': [...], 'mcon': [...], 'via': [...]} of
    the cell's other nets (cuts: every cut of the cell); rails_y: the rail centre lines;
    steps: the y offsets of the via1 from the point and of the via2 from the via1 (0:
    stacked; one met1 pitch: a jog of one track)."""
    r = r or rules()
    m1s, m2s = r("met1.space"), r("met2.space")
    sh = shapes(x, y, (0, 0, 0, 0, 0, 0), start, r)
    if sh["mcon"] and (any(_gap(sh["mcon"], o) < r("li.space") for o in others.get("li1", ()))
                       or any(o != sh["mcon"] and _gap(sh["mcon"], o) < r("mcon.space")
                              for o in others.get("mcon", ()))):
        return None
    for cfg in configs(steps if start != "met2" else (0,), jog1):
        sh = shapes(x, y, cfg, start, r)
        if sh["via"] and any(o != sh["via"] and _gap(sh["via"], o) < r("via.space") for o in others.get("via", ())):
            continue
        if not rail_clear(sh, rails_y, r):
            continue
        if any(_gap(a, o) < m1s for a in sh["met1"] for o in others.get("met1", ())):
            continue
        if any(_gap(a, o) < m2s for a in sh["met2"] for o in others.get("met2", ())):
            continue
        return cfg
    return None


def fits(x, y, start: str, others: dict, rails_y: list, r=None, steps=(0,), jog1: bool = True) -> bool:
    """Does a stack fit at (x, y) (fit())?"""
    return fit(x, y, start, others, rails_y, r, steps, jog1) is not None


def _on(lo, hi, off, pitch) -> list:
    k = -(-(lo - off) // pitch)
    out = []
    while off + k * pitch <= hi:
        out.append(off + k * pitch)
        k += 1
    return out


def candidates(rects: list, xs: tuple, ys: tuple) -> list:
    """The points (x, y) of the union of rects (edges included) with x on a track or at
    the centre of one of the rects, y likewise; xs / ys = (offset, pitch) of the tracks.
    (The centres of all the rects: a shape written as several rectangles has the same
    points however it is cut.)"""
    g = GRID_NM
    cx = {(r[0] + r[2]) // 2 // g * g for r in rects}
    cy = {(r[1] + r[3]) // 2 // g * g for r in rects}
    out = set()
    for r in rects:
        for x in {*_on(r[0], r[2], *xs), *(v for v in cx if r[0] <= v <= r[2])}:
            for y in {*_on(r[1], r[3], *ys), *(v for v in cy if r[1] <= v <= r[3])}:
                out.add((x, y))
    return sorted(out)


def _near(others: dict, x, y, reach=1000) -> dict:
    box = (x - reach, y - reach, x + reach, y + reach)
    return {lay: [o for o in rs if _gap(o, box) == 0] for lay, rs in others.items()}


def on_track(x, y, xs: tuple, ys: tuple) -> bool:
    return (x - xs[0]) % xs[1] == 0 and (y - ys[0]) % ys[1] == 0


def escapes(pin: dict, others: dict, xs: tuple, ys: tuple, rails_y: list, r=None) -> list:
    """The escapes [(x, y, start layer)] of a pin: pin = {'li1': [rect], 'met1': [...],
    'met2': [...]}; from li1 or met1 the via2 stacked on the via1 or one met1 track above
    or below it.  A pin with met1 or met2 (a net routed through a dense cell) escapes only
    on a track crossing and with its via1 on the point (OpenROAD's pin access takes a
    metal pin up only there: with a met1 jog first it left a short at whr__tmr_1's Q);
    an li1 pin, as the kit's, also at the centre of a shape and with a met1 jog (near a
    rail, where a via1 on the point would enter the keep-out)."""
    r = r or rules()
    steps = (0, ys[1], -ys[1])
    metal = bool(pin.get("met1") or pin.get("met2"))
    out, seen = set(), set()
    for lay in ("met2", "met1", "li1"):
        for x, y in candidates(pin.get(lay, []), xs, ys):
            if metal and not on_track(x, y, xs, ys):
                continue
            if (x, y) not in seen and fits(x, y, lay, _near(others, x, y), rails_y, r, steps, not metal):
                out.add((x, y, lay))
                seen.add((x, y))
    return sorted(out)


def grid(t: Template) -> tuple:
    """((x offset, x pitch) of the met2 tracks, (y offset, y pitch) of the met1 tracks), nm."""
    g = t["grids"]
    n = lambda v: int(round(v * 1000))
    return (n(g["met2"]["offset"]), n(g["met2"]["pitch"])), (n(g["met1"]["offset"]), n(g["met1"]["pitch"]))


def cell_escapes(c, pins) -> dict:
    """{pin: [escapes]} of a built Cell (its rects carry their nets): the pin's li1 and
    met1 against every other net's metal and every cut."""
    t = c.template
    xs, ys = grid(t)
    rails_y = [k * t.height for k in range(c.rows + 1)]
    out = {}
    for pin in pins:
        mine, others = {}, {}
        for rc in c.rects:
            if rc.layer in ("mcon", "via"):
                others.setdefault(rc.layer, []).append(rc.box)
            elif rc.layer in ("li1", "met1", "met2"):
                (mine if rc.net == pin else others).setdefault(rc.layer, []).append(rc.box)
        out[pin] = escapes(mine, others, xs, ys, rails_y)
    return out


def _others(mac, p) -> dict:
    """{layer: [rect]} of a macro around pin p: every other pin's shapes, the OBS (every
    cut of the cell among them, SPEC.md 1.1) and any cut written in p."""
    others = {}
    for q in mac.pins.values():
        if q is not p:
            for lay, *b in q.rects:
                others.setdefault(lay, []).append(tuple(b))
    for lay, *b in mac.obs:
        others.setdefault(lay, []).append(tuple(b))
    for lay, *b in p.rects:
        if lay in ("mcon", "via"):
            others.setdefault(lay, []).append(tuple(b))
    return others


def check_macro(mac, t: Template) -> dict:
    """{signal pin: [escapes]} of one LEF macro (others: every other pin's shapes and the OBS)."""
    xs, ys = grid(t)
    rows = round(mac.size[1] / t.height)
    rails_y = [k * t.height for k in range(rows + 1)]
    out = {}
    for name, p in mac.pins.items():
        if p.use not in SIGNAL:
            continue
        mine = {}
        for lay, *b in p.rects:
            mine.setdefault(lay, []).append(tuple(b))
        out[name] = escapes(mine, _others(mac, p), xs, ys, rails_y)
    return out


def footprint(x, y, start: str, cfg, r=None) -> dict:
    """{layer: [rect]} the stack of an escape occupies on the pin's own layers."""
    sh = shapes(x, y, cfg, start, r)
    return {"li1": [sh["mcon"]] if sh["mcon"] else [], "met1": sh["met1"], "met2": sh["met2"]}


def landing(x, y, start: str, cfg, r=None) -> dict:
    """{layer: [box]} where an escape's pin is written: the boxes of the stack's footprint
    grown by the spacing rule (on the layer the stack starts from, by twice the rule: room
    for a router's access point on the pin), so that the pin's metal within the spacing
    rule of the stack is the pin's own."""
    import gdstk
    r = r or rules()
    space = {"li1": r("li.space"), "met1": r("met1.space"), "met2": r("met2.space")}
    out = {}
    for lay, bs in footprint(x, y, start, cfg, r).items():
        if bs:
            g = space[lay] * (2 if lay == start else 1)
            polys = gdstk.offset([gdstk.rectangle(b[:2], b[2:]) for b in bs], g, join="miter")
            out[lay] = [tuple(round(v) for xy in p.bounding_box() for v in xy) for p in polys]
    return out


def at_escapes(mac, t: Template, r=None):
    """The macro with each signal pin written only where its escapes' stacks land: each of
    the pin's rectangles clipped to the boxes of its escapes' landings (landing()), so no
    sliver is written; the rest of the pin's metal becomes OBS (a router keeps its spacing
    from it, as from any other metal; it lies at least the spacing rule from every stack).
    A pin without an escape keeps all its shapes (the check names it)."""
    import gdstk
    r = r or rules()
    xs, ys = grid(t)
    rows = round(mac.size[1] / t.height)
    rails_y = [k * t.height for k in range(rows + 1)]
    steps = (0, ys[1], -ys[1])
    for name, pts in check_macro(mac, t).items():
        if not pts:
            continue
        p = mac.pins[name]
        others = _others(mac, p)
        boxes = {}
        metal = any(rc[0] in ("met1", "met2") for rc in p.rects)
        for x, y, start in pts:
            cfg = fit(x, y, start, _near(others, x, y), rails_y, r, steps, not metal)
            for lay, bs in landing(x, y, start, cfg, r).items():
                boxes.setdefault(lay, []).extend(bs)
        pin, obs = [], []
        for lay in sorted({rc[0] for rc in p.rects}):
            rects = [tuple(rc[1:]) for rc in p.rects if rc[0] == lay]
            mine = set()
            for bx in boxes.get(lay, []):
                for a in rects:
                    c = (max(a[0], bx[0]), max(a[1], bx[1]), min(a[2], bx[2]), min(a[3], bx[3]))
                    if c[0] < c[2] and c[1] < c[3]:
                        mine.add(c)
            pin += [(lay, *c) for c in mine]
            rest = gdstk.boolean([gdstk.rectangle(a[:2], a[2:]) for a in rects],
                                 [gdstk.rectangle(c[:2], c[2:]) for c in mine], "not")
            obs += [(lay, *c) for c in slabs(rest)]
        p.rects = sorted(set(pin), key=lambda rc: (rc[0], rc[1:]))
        mac.obs = sorted(set(mac.obs) | set(obs), key=lambda rc: (rc[0], rc[1:]))
    return mac


def check(tname: str, lef: Path | None = None) -> dict:
    """{'template', 'lef', 'cells': {cell: {pin: n escapes}}, 'failed': [[cell, pin]]}."""
    t = Template.load(tname)
    lef = Path(lef) if lef else ROOT / "lib" / t.name / f"whr_{t.name}.lef"
    if not lef.exists():
        raise WhrError(f"{lef}: not found")
    cells, failed = {}, []
    for name, mac in sorted(parse_lef(lef.read_text()).items()):
        if not mac.cls.startswith("CORE"):
            continue
        got = check_macro(mac, t)
        cells[name] = {p: len(e) for p, e in got.items()}
        failed += [[name, p] for p, e in got.items() if not e]
    return {"template": t.name, "lef": str(lef), "cells": cells, "failed": failed}


def table(rep: dict) -> str:
    L = [f"pin escape {rep['template']}: {sum(len(p) for p in rep['cells'].values())} signal pins, "
         f"{len(rep['failed'])} without a via stack to met3"]
    for c, pins in rep["cells"].items():
        if pins:
            L.append(f"  {c:20s} " + "  ".join(f"{p} {n}" for p, n in pins.items()))
    L += [f"  NO ESCAPE {c} pin {p}" for c, p in rep["failed"]]
    return "\n".join(L)


def main(argv=None) -> int:
    return check_main("whr.escape", __doc__, check, table, argv)


if __name__ == "__main__":
    sys.exit(main())
