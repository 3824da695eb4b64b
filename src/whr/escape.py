"""Pin escape: a point of every signal pin where a block's router can stack vias straight up.

OpenROAD's pin access (whr.pinaccess) finds an access point for every pin of every cell, but
in a routed block a pin whose every access point is hemmed in by the cell's own met1 and met2
leaves the detailed router a violation it cannot repair (SPEC.md 1.2).  So every signal pin
must also have an escape: a point p

  * x on a met2 track of the template's platform (grids.met2) or the centre of the pin
    shape, y on a met1 track (grids.met1) or the centre of the shape, as the detailed
    router picks its access points (both grids are symmetric in the cell, so a point on
    the tracks stays on them in every orientation);
  * on the pin's met1, or on its li1: then the mcon's li1 pad (the cut, li1 encloses mcon
    by 0) li.3 from every other li1,
  * where the stack mcon (li1 only) + via1 + via2, in the platform's via geometry (tech LEF
    L1M1_PR, M1M2_PR, M2M3_PR: rules mcon.*, met1.enclose_mcon*, via.*, met2.enclose_via*,
    via2.*), each via in either orientation, fits among the cell's other nets: its met1 pads
    m1.2 from every other met1, its met2 pads m2.2 from every other met2, its mcon ct.2 and
    its via1 via.2 from every cut it does not coincide with, and its met2 outside the rail
    keep-out (pdn.rail_keepout, SPEC.md 2.1).

met3 is never drawn in a cell, so from the via2 the router leaves on met3 in any direction.
`stack(r)` is the via geometry the cell router reserves (whr.autoroute); `escapes()` is the
check, on a LEF macro (`check`, `python -m whr.escape <t>`) or on the router's own shapes.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

from .errors import WhrError
from .lef import parse_lef
from .rules import rules
from .template import Template

ROOT = Path(__file__).resolve().parents[2]
SIGNAL = ("SIGNAL", "CLOCK")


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


def configs(steps=(0,)):
    """Every way of stacking: (mcon pad, via1 met1 pad, via1 met2 pad, via2 met2 pad) turns
    and the via2's y offset, the platform's default (nothing turned, stacked) first."""
    return itertools.product(steps, (0, 1), (0, 1), (0, 1), (0, 1))


def shapes(x, y, cfg, start: str, r=None) -> dict:
    """The stack's shapes at (x, y) in one configuration, from the pin's `start` layer
    (li1: mcon + via1 + via2; met1: via1 + via2; met2: the via2 alone): {'met1': [...],
    'met2': [...], 'mcon': box or None, 'via': box or None}."""
    r = r or rules()
    s = stack(r)
    dy, om, o1, o12, o2 = cfg
    t = lambda h, o: _turn(h) if o else h
    if start == "met2":
        return {"met1": [], "met2": [_box(x, y, t(s["via2_m2"], o2))], "mcon": None, "via": None}
    w2 = r("met2.width") // 2
    li = start == "li1"
    return {"met1": [_box(x, y, t(s["via1_m1"], o1))] + ([_box(x, y, t(s["mcon_m1"], om))] if li else []),
            "met2": [_box(x, y, t(s["via1_m2"], o12)), _box(x, y + dy, t(s["via2_m2"], o2)),
                     (x - w2, min(y, y + dy), x + w2, max(y, y + dy))],
            "mcon": _box(x, y, s["mcon"]) if li else None, "via": _box(x, y, s["via1"])}


def rail_clear(sh: dict, rails_y: list, r=None) -> bool:
    """Is the stack's met2 outside the rail keep-out (SPEC.md 2.1)?"""
    keep = (r or rules())("pdn.rail_keepout")
    return all(max(b[1] - yc, yc - b[3], 0) >= keep for b in sh["met2"] for yc in rails_y)


def fits(x, y, start: str, others: dict, rails_y: list, r=None, steps=(0,)) -> bool:
    """Does the stack fit at (x, y), from the pin's `start` layer (li1, met1, met2)?
    others: {'li1': [rect], 'met1': [...], 'met2': [...], 'mcon': [...], 'via': [...]} of
    the cell's other nets (cuts: every cut of the cell); rails_y: the rail centre lines;
    steps: the y offsets the via2 may take from the via1 along the vertical met2 (0:
    stacked; one met1 pitch: a met2 step of one track).  Each pad in either orientation
    (the tech LEF's VIARULE GENERATE gives each layer's enclosure pair either way)."""
    r = r or rules()
    m1s, m2s = r("met1.space"), r("met2.space")
    sh = shapes(x, y, (0, 0, 0, 0, 0), start, r)
    if sh["mcon"] and any(_gap(sh["mcon"], o) < r("li.space") for o in others.get("li1", ())):
        return False
    cuts = [(lay, sh[lay], r(f"{lay}.space")) for lay in ("via", "mcon") if sh[lay]]
    if any(o != c and _gap(c, o) < sp for lay, c, sp in cuts for o in others.get(lay, ())):
        return False
    for cfg in configs(steps if start != "met2" else (0,)):
        sh = shapes(x, y, cfg, start, r)
        if not rail_clear(sh, rails_y, r):
            continue
        if any(_gap(a, o) < m1s for a in sh["met1"] for o in others.get("met1", ())):
            continue
        if any(_gap(a, o) < m2s for a in sh["met2"] for o in others.get("met2", ())):
            continue
        return True
    return False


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
    cx = {(r[0] + r[2]) // 2 for r in rects}
    cy = {(r[1] + r[3]) // 2 for r in rects}
    out = set()
    for r in rects:
        for x in {*_on(r[0], r[2], *xs), *(v for v in cx if r[0] <= v <= r[2])}:
            for y in {*_on(r[1], r[3], *ys), *(v for v in cy if r[1] <= v <= r[3])}:
                out.add((x, y))
    return sorted(out)


def _near(others: dict, x, y, reach=1000) -> dict:
    box = (x - reach, y - reach, x + reach, y + reach)
    return {lay: [o for o in rs if _gap(o, box) == 0] for lay, rs in others.items()}


def escapes(pin: dict, others: dict, xs: tuple, ys: tuple, rails_y: list, r=None) -> list:
    """The escapes [(x, y, start layer)] of a pin: pin = {'li1': [rect], 'met1': [...],
    'met2': [...]}; from li1 or met1 the via2 stacked on the via1 or one met1 track above
    or below it."""
    r = r or rules()
    steps = (0, ys[1], -ys[1])
    out, seen = set(), set()
    for lay in ("met2", "met1", "li1"):
        for x, y in candidates(pin.get(lay, []), xs, ys):
            if (x, y) not in seen and fits(x, y, lay, _near(others, x, y), rails_y, r, steps):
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
        others = {}
        for q in mac.pins.values():
            if q is not p:
                for lay, *b in q.rects:
                    others.setdefault(lay, []).append(tuple(b))
        for lay, *b in mac.obs:
            others.setdefault(lay, []).append(tuple(b))
        for lay, *b in p.rects:           # cuts are OBS (SPEC.md 1.1): the pin's own count too
            if lay in ("mcon", "via"):
                others.setdefault(lay, []).append(tuple(b))
        out[name] = escapes(mine, others, xs, ys, rails_y)
    return out


def window(x, y, ys: tuple, r=None) -> tuple:
    """The box around an escape at (x, y) that any stack configuration's pads, grown by
    the metal spacing, stay inside."""
    r = r or rules()
    boxes = [b for cfg in configs((0, ys[1], -ys[1])) for lay in ("met1", "met2")
             for b in shapes(x, y, cfg, "li1", r)[lay]]
    g = max(r("met1.space"), r("met2.space"))
    return (min(b[0] for b in boxes) - g, min(b[1] for b in boxes) - g,
            max(b[2] for b in boxes) + g, max(b[3] for b in boxes) + g)


def at_escapes(mac, t: Template):
    """The macro with each signal pin written only where a router should land: its shapes
    that reach into the window of one of its escapes; the rest of its net becomes OBS (a
    router keeps its spacing from them, as from any other metal).  A pin without an
    escape keeps all its shapes (the check names it)."""
    ys = grid(t)[1]
    for name, pts in check_macro(mac, t).items():
        if not pts:
            continue
        wins = [window(x, y, ys) for x, y, _ in pts]
        p = mac.pins[name]
        keep = [rc for rc in p.rects if any(_gap(tuple(rc[1:]), w) == 0 for w in wins)]
        drop = [rc for rc in p.rects if rc not in keep]
        p.rects = keep
        mac.obs = sorted(set(mac.obs) | set(drop), key=lambda rc: (rc[0], rc[1:]))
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
    ap = argparse.ArgumentParser(prog="python -m whr.escape", description=__doc__.split("\n\n")[0])
    ap.add_argument("template")
    ap.add_argument("--lef", type=Path)
    a = ap.parse_args(argv)
    try:
        rep = check(a.template, a.lef)
    except WhrError as e:
        print(f"whr escape: {e}", file=sys.stderr)
        return 2
    print(table(rep))
    return 1 if rep["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
