"""whr__inv_1: inverter, Y = !A.  3 sites.

Sizing: nfet W 0.65, pfet W 1.00 (pfet_01v8_hvt is ~2x weaker per um than the nfet,
so 1.0/0.65 balances rise and fall at unit drive).  One finger each; the source column
(x = site 1) carries the poly contact of A in the mid-row band, the drain column
(site 2) carries Y from ndiff to pdiff on li1.
"""
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import gate_join, li1_v, polycont, to_rail


KIND = "comb"
FUNCTION = {"Y": "!A"}        # Liberty syntax, one entry per output

def build(t, name="whr__inv_1"):
    c = Cell(name, t, width=3 * t.site_width)
    row_furniture(c)
    n = Mos("MN0", "nmos", 0.65, col=1, gates=["A"], sd=["VGND", "Y"]).place(c)
    p = Mos("MP0", "pmos", 1.00, col=1, gates=["A"], sd=["VPWR", "Y"]).place(c)
    to_rail(c, n["sd"][0], "VGND")
    to_rail(c, p["sd"][0], "VPWR")
    gate_join(c, n["gate"][0], p["gate"][0], "A")
    a = polycont(c, n["gate"][0][0], t.x_of(1), "A")
    y = li1_v(c, t.x_of(2), n["sd"][1][1], p["sd"][1][2], "Y")
    c.pin("A", "li1", a.box, direction="input")
    c.pin("Y", "li1", y.box, direction="output")
    return c
