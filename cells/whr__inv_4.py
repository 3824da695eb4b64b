"""whr__inv_4: inverter, 4x drive, Y = !A.  6 sites.

Four fingers of the inv_1 device pair (nfet 4 x 0.65, pfet 4 x 1.00): sources on
columns 1, 3, 5 go to the rails, drains on columns 2 and 4 cross the band and are
joined by a li1 jumper.  The four gates are joined by a poly bar in the band (it
passes under the Y crossings) and contacted once, on the quiet source column 1.
"""
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import gate_join, li1_jumper, li1_v, poly_bar, polycont, to_rail


KIND = "comb"
FUNCTION = {"Y": "!A"}

def build(t, name="whr__inv_4"):
    c = Cell(name, t, width=6 * t.site_width)
    row_furniture(c)
    sd_n = ["VGND", "Y", "VGND", "Y", "VGND"]
    sd_p = ["VPWR", "Y", "VPWR", "Y", "VPWR"]
    n = Mos("MN0", "nmos", 4 * 0.65, col=1, gates=["A"] * 4, sd=sd_n).place(c)
    p = Mos("MP0", "pmos", 4 * 1.00, col=1, gates=["A"] * 4, sd=sd_p).place(c)
    for k in (0, 2, 4):
        to_rail(c, n["sd"][k], "VGND")
        to_rail(c, p["sd"][k], "VPWR")
    for k in range(4):
        gate_join(c, n["gate"][k], p["gate"][k], "A")
    poly_bar(c, n["gate"][0][0], n["gate"][3][0], "A")
    a = polycont(c, n["gate"][0][0], t.x_of(1), "A")
    y = li1_v(c, t.x_of(2), n["sd"][1][1], p["sd"][1][2], "Y")
    li1_v(c, t.x_of(4), n["sd"][3][1], p["sd"][3][2], "Y")
    li1_jumper(c, t.x_of(2), t.x_of(4), "Y")
    c.pin("A", "li1", a.box, direction="input")
    c.pin("Y", "li1", y.box, direction="output")
    return c
