"""whr__dmr_1: dual-modular-redundant latch, D, GATE -> Q.  30 transistors, double height.

Two D latches (each: input transmission gate, m -> mb and mb -> fb inverters, loop
transmission gate; as in whr__dlat_1 without its output inverter) hold m1 and m2; a static
2-input Muller C-element qn = !(m1&m2 | Q&(m1|m2)) votes them and Q = !qn.  An upset of
one latch leaves the C-element holding Q; an upset of both (a sensitive pair) flips it.
Placement, and why: every pair with one device in each latch is a candidate sensitive
pair, so latch 1 sits at the left end of row 0 and latch 2 at the right end of row 1,
the two far corners; the C-element and the clock inverter fill the other ends.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
GAP = 1      # empty columns after each island: routing room

ROW0 = [
    Island(n="D MT1N:GATE m1 MF1N:GN fb1", p="D MT1P:GN m1 MF1P:GATE fb1", gap_after=GAP),       # latch 1 gates
    Island(n="fb1 MN1b:mb1 VGND MN1a:m1 mb1", p="fb1 MP1b:mb1 VPWR MP1a:m1 mb1", gap_after=GAP), # latch 1 loop
    Island(n="GN MNC:GATE VGND", p="GN MPC:GATE VPWR", gap_after=GAP),                           # clock inverter
    Island(n="VGND NA:m1 . NB:m2 qn", p="w PA2:m1 . PB2:m2 qn", gap_after=GAP),                   # C-element stacks
]
ROW1 = [
    Island(n="qn NQ:Q z NA2:m1 VGND NB2:m2 z", p="qn PQ:Q w PA:m1 VPWR PB:m2 w", gap_after=GAP), # C-element feedback
    Island(n="VGND MNI:qn Q", p="VPWR MPI:qn Q", gap_after=GAP),                                 # Q = !qn
    Island(n="fb2 MN2b:mb2 VGND MN2a:m2 mb2", p="fb2 MP2b:mb2 VPWR MP2a:m2 mb2", gap_after=GAP), # latch 2 loop
    Island(n="D MT2N:GATE m2 MF2N:GN fb2", p="D MT2P:GN m2 MF2P:GATE fb2"),                      # latch 2 gates
]


def build(t, name="whr__dmr_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1])
