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
