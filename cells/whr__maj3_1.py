"""whr__maj3_1: X = majority(A, B, C).  12 transistors, 8 sites, two-level band.

Circuit: the mirror carry gate out = !(A&B | C&(A|B)) (10 transistors) and an output
inverter X = !out.  One diffusion row each for N and P, found as an Euler path:
  X (out) VGND | A na B out C nb A VGND B nb      (nfets; the pfets mirror it on VPWR)
so the inverter shares the rail column with the carry gate and the gate order
out, A, B, C, A, B is the same in both rows.  na/pa are uncontacted series nodes.
Sizes: nfets 0.42, pfets 0.64 (pfet_01v8_hvt); 1x drive.
"""
from whr.autoroute import autoroute
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import tie_rails

KIND = "comb"
FUNCTION = {"X": "(A&B) | (B&C) | (A&C)"}

WN, WP = 0.42, 0.64
GATES = ["out", "A", "B", "C", "A", "B"]


def build(t, name="whr__maj3_1"):
    c = Cell(name, t, width=8 * t.site_width, band=2)
    row_furniture(c)
    n = Mos("MN0", "nmos", 6 * WN, col=1, gates=GATES,
            sd=["X", "VGND", None, "out", "nb", "VGND", "nb"]).place(c)
    p = Mos("MP0", "pmos", 6 * WP, col=1, gates=GATES,
            sd=["X", "VPWR", None, "out", "pb", "VPWR", "pb"]).place(c)
    tie_rails(c, n, p)
    rt = autoroute(c, [n], [p])
    for pin in ("A", "B", "C"):
        c.pin(pin, "li1", rt.li_of(pin), direction="input")
    c.pin("X", "li1", rt.li_of("X"), direction="output")
    return c
