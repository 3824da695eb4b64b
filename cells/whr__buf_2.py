"""whr__buf_2: buffer, X = A, 2x drive.  7 sites.

Two stages on two diffusion islands (a diffusion break costs two columns: difftap.3):
stage 1 (nfet 0.42, pfet 0.64) on columns 1-2 drives n1; stage 2 is two fingers of
(0.65, 1.00) on columns 4-6 with the sources outside and X in the middle.  A is
contacted on the quiet source column 1; n1 crosses the band on column 2, runs on a li1
jumper to its contact on column 4 and reaches the second finger through a poly bar.
"""
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import join_gates, li1_jumper, li1_v, poly_bar, polycont, tie_rails

KIND = "comb"
FUNCTION = {"X": "A"}


def build(t, name="whr__buf_2"):
    c = Cell(name, t, width=7 * t.site_width)
    row_furniture(c)
    x = t.x_of
    n0 = Mos("MN0", "nmos", 0.42, col=1, gates=["A"], sd=["VGND", "n1"]).place(c)
    p0 = Mos("MP0", "pmos", 0.64, col=1, gates=["A"], sd=["VPWR", "n1"]).place(c)
    n1 = Mos("MN1", "nmos", 2 * 0.65, col=4, gates=["n1", "n1"], sd=["VGND", "X", "VGND"]).place(c)
    p1 = Mos("MP1", "pmos", 2 * 1.00, col=4, gates=["n1", "n1"], sd=["VPWR", "X", "VPWR"]).place(c)
    tie_rails(c, n0, p0, n1, p1)
    join_gates(c, n0, p0)
    join_gates(c, n1, p1)
    a = polycont(c, n0["gate"][0][0], x(1), "A")
    li1_v(c, x(2), n0["sd"][1][1], p0["sd"][1][2], "n1")
    polycont(c, n1["gate"][0][0], x(4), "n1")
    li1_jumper(c, x(2), x(4), "n1")
    poly_bar(c, n1["gate"][0][0], n1["gate"][1][0], "n1")
    out = li1_v(c, x(5), n1["sd"][1][1], p1["sd"][1][2], "X")
    c.pin("A", "li1", a.box, direction="input")
    c.pin("X", "li1", out.box, direction="output")
    return c
