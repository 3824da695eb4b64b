"""whr__conb_1: tie cell, HI = 1 and LO = 0, from transistors (no gate of the netlist
is ever tied straight to a rail: a gate-oxide short would short the rails).

MN0 is diode-connected (gate = drain = n) and holds n at VGND; MP0 (gate n) pulls HI to
VPWR; MN1 (gate HI) pulls LO to VGND.  4 sites.  Columns: 1 = n (nfet) / VPWR (pfet),
2 = VGND (shared nfet source) / HI (pfet drain), 3 = LO (nfet drain).  n is contacted
on column 1, where the band is quiet; HI's contact for MN1's gate sits on column 3, and
HI reaches it by an L of li1 above the band.
"""
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import band_y, gate_to_band, join_gates, li1_v, polycont, tie_rails
from whr.rules import rules

KIND = "tie"
FUNCTION = {"HI": "1", "LO": "0"}


def build(t, name="whr__conb_1"):
    c = Cell(name, t, width=4 * t.site_width, cls="CORE")
    row_furniture(c)
    x = t.x_of
    n0 = Mos("MN0", "nmos", 0.42, col=1, gates=["n"], sd=["n", "VGND"]).place(c)
    n1 = Mos("MN1", "nmos", 0.42, col=2, gates=["HI"], sd=["VGND", "LO"]).place(c)
    p0 = Mos("MP0", "pmos", 0.42, col=1, gates=["n"], sd=["VPWR", "HI"]).place(c)
    tie_rails(c, n0, n1, p0)
    join_gates(c, n0, p0)
    pn = polycont(c, n0["gate"][0][0], x(1), "n")
    li1_v(c, x(1), n0["sd"][0][1], pn.y1, "n")               # diode: drain to its own gate
    gate_to_band(c, n1["gate"][0])
    ph = polycont(c, n1["gate"][0][0], x(3), "HI")
    w = rules()("li.width")
    y_hi = p0["sd"][1][1]                                      # bottom of MP0's drain strip
    li1_v(c, x(3), band_y(c), y_hi + w, "HI")
    c.add("li1", x(2) - w // 2, y_hi, x(3) + w // 2, y_hi + w, "HI")
    lo = li1_v(c, x(3), n1["sd"][1][1], n1["sd"][1][2], "LO")
    c.pin("HI", "li1", (x(2) - w // 2, y_hi, x(2) + w // 2, p0["sd"][1][2]), direction="output")
    c.pin("LO", "li1", lo.box, direction="output")
    return c
