"""whr__tmr_1: triple-modular-redundant latch, D, GATE -> Q.  44 transistors, double height.

Three D latches (each: its own clock inverter, input transmission gate, m -> mb and
mb -> fb inverters, loop transmission gate) hold m1, m2, m3; a majority voter (the mirror
carry gate on mb1..mb3, out = !maj(mb) = maj(m), and an output inverter pair) gives
Q = maj(m1, m2, m3).  One latch upset is outvoted; two (a sensitive pair) are not.  Each
latch has its own clock inverter: a shared GN node would be one strike that opens all
three latches at once.
Placement, and why: the cell is routed as four modules (group L1, L2, L3, V: each
latch's wires stay inside its own columns; only D, GATE and mb1..mb3 join modules).
Latches 1 and 2 fill row 0 left to right, latch 3 the left of row 1 and the voter its
right: a pair across latches 1 and 2 is at least one island gap apart, but latch 3 sits
under latch 1, and the pfets of the two rows face each other across the shared VPWR rail:
the closest devices of two copies (whr audit --pairs: MF1P, MF3P) are 0.47 um apart.
Raising that costs area (row 0 is full, so latch 3 lies under latch 1 or 2 wherever it
goes in row 1; only a wider cell or a third row takes it out from under them).
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains, latch_module

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
COPIES = ("L1", "L2", "L3")   # the redundant latches (whr audit --pairs: closest devices of two)
GAP = 1      # empty columns after each module: room for the joins


ROW0 = latch_module(1, GAP) + latch_module(2, GAP)
ROW1 = latch_module(3, GAP) + [
    # voter: out = !(mb1&mb2 | mb3&(mb1|mb2)) = maj(m1, m2, m3); Q = out buffered twice
    Island(n="VGND MV1:mb1 . MV2:mb2 out MV5:mb3 nb MV3:mb1 VGND MV4:mb2 nb",
           p="VPWR MW1:mb1 . MW2:mb2 out MW5:mb3 pb MW3:mb1 VPWR MW4:mb2 pb", gap_after=GAP, group="V"),
    Island(n="ob MNO1:out VGND MNO2:ob Q", p="ob MPO1:out VPWR MPO2:ob Q", group="V"),
]


def build(t, name="whr__tmr_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1],
                        rail_crossing="met2")    # not yet on li1: UNMET.md (rail keep-out)
