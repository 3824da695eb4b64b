"""Damaged copies of built cells, for the must-fail tests: each returns a new model cell
(or schematic text) with one real defect, never a toy layout."""
from __future__ import annotations

import copy
import re

from .rules import rules


def met1_gap(cell, gap_nm: int | None = None):
    """Cut the VPWR met1 rail in the middle with a gap below m1.2 (default m1.2 - 40 nm)."""
    gap = gap_nm if gap_nm is not None else rules()("met1.space") - 40
    c = copy.deepcopy(cell)
    rail = next(r for r in c.rects if r.layer == "met1" and r.net == "VPWR")
    # cut between two rail mcons so both halves keep their li1 connection
    xm = (c.width // 2 // c.template.site_width) * c.template.site_width
    left = copy.copy(rail); left.x1 = xm - gap // 2
    right = copy.copy(rail); right.x0 = xm + (gap - gap // 2)
    c.rects.remove(rail)
    c.rects += [left, right]
    # the pin shape (met1.pin) is metal too: it is cut the same way
    pin = next(p for p in c.pins if p.name == "VPWR")
    x0, y0, x1, y1 = pin.rect
    pin.rect = (x0, y0, left.x1, y1)
    return c


def change_w(cdl_text: str, device: str, new_w: float) -> str:
    """The hand CDL with one device's W changed."""
    pat = re.compile(rf"^(X?{re.escape(device)}\s.*?\bw=)([\d.]+)", re.M | re.I)
    out, n = pat.subn(lambda m: f"{m[1]}{new_w:g}", cdl_text)
    if n != 1:
        raise ValueError(f"device {device} not found once in the CDL")
    return out


def renamed(cell, suffix: str):
    """A deep copy under a new name (so several damaged copies share one sign-off run)."""
    c = copy.deepcopy(cell)
    c.name = f"{cell.name}__{suffix}"
    return c


def drop_contacts(cell, net: str, suffix="contact"):
    """Remove every licon1 under the first li1 strip of `net` that sits on diffusion:
    that S/D terminal loses its only contact (LVS must see it)."""
    c = renamed(cell, suffix)
    diff = [r for r in c.rects if r.layer == "diff"]
    licons = [r for r in c.rects if r.layer == "licon1" and any(_inside(r, d) for d in diff)]
    cuts = []
    for strip in (r for r in c.rects if r.layer == "li1" and r.net == net):
        cuts = [r for r in licons if _inside(r, strip)]
        if cuts:
            break
    if not cuts:
        raise ValueError(f"{cell.name}: no diffusion contact of {net}")
    for r in cuts:
        c.rects.remove(r)
    return c


def cut_net(cell, net: str, layers=("met1", "met2"), suffix="cut"):
    """Remove the routed metal of one net (its met1/met2 wires): an inner node is split."""
    c = renamed(cell, suffix)
    gone = [r for r in c.rects if r.layer in layers and r.net == net]
    if not gone:
        raise ValueError(f"{cell.name}: net {net} has no {'/'.join(layers)} wires")
    for r in gone:
        c.rects.remove(r)
    return c


def swap_pins(cell, a: str, b: str, suffix="swap"):
    """Exchange two pins' names (an asymmetric cell then fails LVS)."""
    c = renamed(cell, suffix)
    for p in c.pins:
        if p.name == a:
            p.name = b
        elif p.name == b:
            p.name = a
    return c


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _inside(a, b):
    return a.x0 >= b.x0 and a.x1 <= b.x1 and a.y0 >= b.y0 and a.y1 <= b.y1
