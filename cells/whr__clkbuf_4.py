"""whr__clkbuf_4: clock buffer, X = A, 4x drive.  9 sites.

Stage 1 (nfet 0.65, pfet 1.00, one finger) on columns 1-2 drives n1; stage 2 is four
fingers of (0.65, 1.00) on columns 4-8.  Equal-strength fingers in both stages keep
rise and fall close, which is what a clock tree wants.  n1 crosses the band on column 2
and reaches its contact on column 4 by a li1 jumper; the four stage-2 gates share a poly
bar; the two X columns (5, 7) are joined by a li1 jumper over the VGND column 6.
"""
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import join_gates, li1_jumper, li1_v, poly_bar, polycont, tie_rails

KIND = "comb"
FUNCTION = {"X": "A"}


def build(t, name="whr__clkbuf_4"):
    c = Cell(name, t, width=9 * t.site_width)
    row_furniture(c)
    x = t.x_of
    n0 = Mos("MN0", "nmos", 0.65, col=1, gates=["A"], sd=["VGND", "n1"]).place(c)
    p0 = Mos("MP0", "pmos", 1.00, col=1, gates=["A"], sd=["VPWR", "n1"]).place(c)
    sd_n = ["VGND", "X", "VGND", "X", "VGND"]
    n1 = Mos("MN1", "nmos", 4 * 0.65, col=4, gates=["n1"] * 4, sd=sd_n).place(c)
    p1 = Mos("MP1", "pmos", 4 * 1.00, col=4, gates=["n1"] * 4,
             sd=[s.replace("VGND", "VPWR") for s in sd_n]).place(c)
    tie_rails(c, n0, p0, n1, p1)
    join_gates(c, n0, p0)
    join_gates(c, n1, p1)
    a = polycont(c, n0["gate"][0][0], x(1), "A")
    li1_v(c, x(2), n0["sd"][1][1], p0["sd"][1][2], "n1")
    polycont(c, n1["gate"][0][0], x(4), "n1")
    li1_jumper(c, x(2), x(4), "n1")
    poly_bar(c, n1["gate"][0][0], n1["gate"][3][0], "n1")
    out = li1_v(c, x(5), n1["sd"][1][1], p1["sd"][1][2], "X")
    li1_v(c, x(7), n1["sd"][3][1], p1["sd"][3][2], "X")
    li1_jumper(c, x(5), x(7), "X")
    c.pin("A", "li1", a.box, direction="input")
    c.pin("X", "li1", out.box, direction="output")
    return c
