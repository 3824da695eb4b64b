"""whr__clkbuf_4: clock buffer, X = A, 4x drive.  9 sites.

Stage 1 (nfet 0.65, pfet 1.00, one finger) on columns 1-2 drives n1; stage 2 is four
fingers of (0.65, 1.00) on columns 4-8.  Equal-strength fingers in both stages keep
rise and fall close, which is what a clock tree wants.  n1 crosses the band on column 2
and reaches its contact on column 4 by a li1 jumper; the four stage-2 gates share a poly
bar; the two X columns (5, 7) are joined by a li1 jumper over the VGND column 6.
"""
from whr.buffers import two_stage_buffer

KIND = "comb"
FUNCTION = {"X": "A"}


def build(t, name="whr__clkbuf_4"):
    return two_stage_buffer(t, name, (0.65, 1.00), (0.65, 1.00), fingers=4)
