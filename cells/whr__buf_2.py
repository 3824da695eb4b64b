"""whr__buf_2: buffer, X = A, 2x drive.  7 sites.

Two stages on two diffusion islands (a diffusion break costs two columns: difftap.3):
stage 1 (nfet 0.42, pfet 0.64) on columns 1-2 drives n1; stage 2 is two fingers of
(0.65, 1.00) on columns 4-6 with the sources outside and X in the middle.  A is
contacted on the quiet source column 1; n1 crosses the band on column 2, runs on a li1
jumper to its contact on column 4 and reaches the second finger through a poly bar.
"""
from whr.buffers import two_stage_buffer

KIND = "comb"
FUNCTION = {"X": "A"}


def build(t, name="whr__buf_2"):
    return two_stage_buffer(t, name, (0.42, 0.64), (0.65, 1.00), fingers=2)
