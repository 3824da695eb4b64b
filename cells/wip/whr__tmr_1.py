"""whr__tmr_1: triple-modular-redundant latch, D, GATE -> Q.  40 transistors, double height.

Three D latches (as in whr__dmr_1) hold m1, m2, m3; a majority voter (the mirror carry
gate on mb1..mb3, whose output out = !maj(mb) = maj(m), and an output inverter pair) gives
Q = maj(m1, m2, m3).  One latch upset is outvoted; two (a sensitive pair) are not.
Placement, and why: latches 1 and 2 at the two ends of row 0 and latch 3 at the left end
of row 1, the voter at the right end of row 1, so every cross-latch pair is as far apart
as the cell allows.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
GAP = 1      # empty columns after each island: routing room


def _latch(k):
    return [Island(n=f"D MT{k}N:GATE m{k} MF{k}N:GN fb{k}", p=f"D MT{k}P:GN m{k} MF{k}P:GATE fb{k}", gap_after=GAP),
            Island(n=f"fb{k} MN{k}b:mb{k} VGND MN{k}a:m{k} mb{k}", p=f"fb{k} MP{k}b:mb{k} VPWR MP{k}a:m{k} mb{k}",
                   gap_after=GAP)]


ROW0 = _latch(1) + [Island(n="GN MNC:GATE VGND", p="GN MPC:GATE VPWR", gap_after=GAP)] + _latch(2)[::-1]
ROW1 = _latch(3) + [
    # voter: out = !(mb1&mb2 | mb3&(mb1|mb2)) = maj(m1, m2, m3); Q = out buffered twice
    Island(n="VGND MV1:mb1 . MV2:mb2 out MV5:mb3 nb MV3:mb1 VGND MV4:mb2 nb",
           p="VPWR MW1:mb1 . MW2:mb2 out MW5:mb3 pb MW3:mb1 VPWR MW4:mb2 pb", gap_after=GAP),
    Island(n="ob MNO1:out VGND MNO2:ob Q", p="ob MPO1:out VPWR MPO2:ob Q"),
]


def build(t, name="whr__tmr_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1])
