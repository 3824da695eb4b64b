"""whr__xor2_1: X = A ^ B.  10 transistors, 9 sites, two-level band (auto-routed).

Circuit (as the classic 10T xor): n1 = NOR(A, B); X = AOI21(A, B, n1) = !(A&B | n1).
Island 1 (columns 1-3) is the NOR: nfets A, B in parallel to VGND, pfets A, B in
series from VPWR.  Island 2 (columns 5-8) is the AOI21: nfet chain X-n1-VGND-A-q-B-X
(A and B in series, n1 to VGND) and pfet chain X-n1-m-A-VPWR-B-m (A, B in parallel
from VPWR to m, n1 from m to X): the same gate order n1, A, B in both rows.
Sizes for 1x drive in the two-level band: nfets 0.42, pfets 0.64 (pfet_01v8_hvt).
"""
from whr.autoroute import autoroute
from whr.devices import Mos, row_furniture
from whr.layout import Cell
from whr.route import tie_rails

KIND = "comb"
FUNCTION = {"X": "(A&!B) | (!A&B)"}

WN, WP = 0.42, 0.64


def build(t, name="whr__xor2_1"):
    c = Cell(name, t, width=9 * t.site_width, band=2)
    row_furniture(c)
    n = [Mos("MN0", "nmos", 2 * WN, col=1, gates=["A", "B"], sd=["VGND", "n1", "VGND"]).place(c),
         Mos("MN1", "nmos", 3 * WN, col=5, gates=["n1", "A", "B"], sd=["X", "VGND", None, "X"]).place(c)]
    p = [Mos("MP0", "pmos", 2 * WP, col=1, gates=["A", "B"], sd=["VPWR", None, "n1"]).place(c),
         Mos("MP1", "pmos", 3 * WP, col=5, gates=["n1", "A", "B"], sd=["X", "m", "VPWR", "m"]).place(c)]
    tie_rails(c, *n, *p)
    rt = autoroute(c, n, p)
    for pin in ("A", "B"):
        c.pin(pin, "li1", rt.li_of(pin), direction="input")
    c.pin("X", "li1", rt.li_of("X"), direction="output")
    return c
