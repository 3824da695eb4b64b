"""Routing on the template's grids: li1 vertical tracks, met1 horizontal tracks, contacts."""
from __future__ import annotations

from .layout import Cell
from .rules import rules


def li1_v(cell: Cell, x: int, y0: int, y1: int, net: str | None = None):
    """A vertical li1 wire (li.1 width) centred on x (a li1 track)."""
    h = rules()("li.width") // 2
    return cell.add("li1", x - h, min(y0, y1), x + h, max(y0, y1), net)


def li1_h(cell: Cell, y: int, x0: int, x1: int, net: str | None = None):
    h = rules()("li.width") // 2
    return cell.add("li1", min(x0, x1) - h, y - h, max(x0, x1) + h, y + h, net)


def to_rail(cell: Cell, term, net: str):
    """Join a S/D contact strip (x, y0, y1, net) to its rail with li1."""
    x, y0, y1, _ = term
    y = 0 if net == "VGND" else cell.template.height
    li1_v(cell, x, min(y, y0), max(y, y1), net)


def polycont(cell: Cell, gate_x: int, x: int, net: str):
    """Poly contact for the gate at gate_x, its licon centred on column x (on the
    template's poly-contact level); poly pad from the contact to the gate, li1 pad."""
    t, r = cell.template, rules()
    from .units import nm
    y = nm(t["polycont"]["y"])
    s = r("licon.size")
    cell.add("licon1", x - s // 2, y, x + s // 2, y + s)
    e1, e = r("licon.poly_enclose_1dir"), r("licon.poly_enclose")
    lg = nm(t["devices"]["l"]) // 2
    px0 = min(x - s // 2 - e1, gate_x - lg)
    px1 = max(x + s // 2 + e1, gate_x + lg)
    cell.add("poly", px0, y - e, px1, y + s + e, net)
    le = r("li.enclose_licon_1dir")
    return cell.add("li1", x - s // 2 - le, y, x + s // 2 + le, y + s, net)


def mcon(cell: Cell, x: int, y: int, net: str | None = None):
    """mcon centred at (x, y) with its met1 landing (m1.4 / m1.5 enclosures)."""
    r = rules()
    s = r("mcon.size") // 2
    cell.add("mcon", x - s, y - s, x + s, y + s)
    e, e1 = r("met1.enclose_mcon"), r("met1.enclose_mcon_1dir")
    return cell.add("met1", x - s - e1, y - s - e, x + s + e1, y + s + e, net)


def met1_h(cell: Cell, track: int, x0: int, x1: int, net: str | None = None):
    """A horizontal met1 wire on met1 track `track`, with mcons down to li1 at both ends."""
    y = cell.template.y_of(track)
    h = rules()("met1.width") // 2
    mcon(cell, x0, y, net)
    mcon(cell, x1, y, net)
    return cell.add("met1", min(x0, x1), y - h, max(x0, x1), y + h, net)


def band_y(cell: Cell) -> int:
    """y of the poly-contact level (licon bottom) in the template's mid-row band."""
    from .units import nm
    return nm(cell.template["polycont"]["y"])


def gate_join(cell: Cell, ngate, pgate, net: str):
    """Join an nfet gate and the pfet gate above it (same x) with poly across the band."""
    xg, _, ntop, _ = ngate
    _, pbot, _, _ = pgate
    h = cell.template_l // 2
    return cell.add("poly", xg - h, ntop, xg + h, pbot, net)


def poly_bar(cell: Cell, x0: int, x1: int, net: str):
    """A horizontal poly bar in the band joining same-net gates at x0..x1 (it may pass
    under li1 crossings; no licon on it except through polycont)."""
    r = rules()
    y = band_y(cell)
    e = r("licon.poly_enclose")
    h = cell.template_l // 2
    return cell.add("poly", min(x0, x1) - h, y - e, max(x0, x1) + h, y + r("licon.size") + e, net)


def li1_jumper(cell: Cell, x0: int, x1: int, net: str):
    """A horizontal li1 wire on the band's contact level between columns x0 and x1."""
    y = band_y(cell)
    s = rules()("li.width")
    h = s // 2
    return cell.add("li1", min(x0, x1) - h, y, max(x0, x1) + h, y + s, net)


def tie_rails(cell: Cell, *placed):
    """Every S/D column of the placed devices whose net is a rail goes to that rail."""
    for dev in placed:
        for term in dev["sd"]:
            if term[3] in ("VGND", "VPWR"):
                to_rail(cell, term, term[3])


def join_gates(cell: Cell, n, p):
    """gate_join every nfet finger with the pfet finger above it (same column, same net)."""
    for gn, gp in zip(n["gate"], p["gate"]):
        gate_join(cell, gn, gp, gn[3])


def gate_to_band(cell: Cell, gate):
    """Extend a lone gate's poly from its end into the band (to reach a pad or bar)."""
    r = rules()
    xg, y0, y1, net = gate
    h = cell.template_l // 2
    yb = band_y(cell)
    if y1 < yb:          # an nfet gate below the band
        return cell.add("poly", xg - h, y1, xg + h, yb + r("licon.size") + r("licon.poly_enclose"), net)
    return cell.add("poly", xg - h, yb - r("licon.poly_enclose"), xg + h, y0, net)
