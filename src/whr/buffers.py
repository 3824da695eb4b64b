"""The two-stage buffer both buf and clkbuf cells are made of (a small pure function of its
sizes, as a gdsfactory cell): stage 1 on columns 1-2 drives n1, a diffusion break, stage 2
with `fingers` fingers from column 4 (sources outside, X on every second column)."""
from .devices import Mos, row_furniture
from .layout import Cell
from .route import join_gates, li1_jumper, li1_v, poly_bar, polycont, tie_rails


def two_stage_buffer(t, name: str, stage1: tuple, stage2: tuple, fingers: int) -> Cell:
    """stage1/stage2 = (nfet W, pfet W) per finger, um; fingers even (2, 4, ...)."""
    c = Cell(name, t, width=(5 + fingers) * t.site_width)
    row_furniture(c)
    x = t.x_of
    n0 = Mos("MN0", "nmos", stage1[0], col=1, gates=["A"], sd=["VGND", "n1"]).place(c)
    p0 = Mos("MP0", "pmos", stage1[1], col=1, gates=["A"], sd=["VPWR", "n1"]).place(c)
    sd_n = ["VGND" if k % 2 == 0 else "X" for k in range(fingers + 1)]
    n1 = Mos("MN1", "nmos", fingers * stage2[0], col=4, gates=["n1"] * fingers, sd=sd_n).place(c)
    p1 = Mos("MP1", "pmos", fingers * stage2[1], col=4, gates=["n1"] * fingers,
             sd=[s.replace("VGND", "VPWR") for s in sd_n]).place(c)
    tie_rails(c, n0, p0, n1, p1)
    join_gates(c, n0, p0)
    join_gates(c, n1, p1)
    a = polycont(c, n0["gate"][0][0], x(1), "A")
    li1_v(c, x(2), n0["sd"][1][1], p0["sd"][1][2], "n1")      # n1 crosses the band
    polycont(c, n1["gate"][0][0], x(4), "n1")
    li1_jumper(c, x(2), x(4), "n1")
    poly_bar(c, n1["gate"][0][0], n1["gate"][-1][0], "n1")
    outs = [li1_v(c, x(4 + k), n1["sd"][k][1], p1["sd"][k][2], "X") for k in range(1, fingers, 2)]
    if len(outs) > 1:
        li1_jumper(c, x(5), x(3 + fingers), "X")            # over the VGND columns between
    c.pin("A", "li1", a.box, direction="input")
    c.pin("X", "li1", outs[0].box, direction="output")
    return c
