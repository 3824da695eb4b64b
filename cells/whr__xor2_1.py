"""whr__xor2_1: X = A ^ B.  10 transistors, two-level band (auto-routed).

Circuit (the classic 10T xor): n1 = NOR(A, B); X = AOI21(A, B, n1) = !(A&B | n1).
Island 1 is the NOR (nfets A, B in parallel to VGND, pfets A, B in series from VPWR);
island 2 the AOI21: nfet chain X-n1-VGND-A-q-B-X and pfet chain X-n1-m-A-VPWR-B-m, the
same gate order n1, A, B in both rows.  Sizes for 1x drive in the two-level band:
nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "comb"
FUNCTION = {"X": "(A&!B) | (!A&B)"}

ISLANDS = [Island(n="VGND MN0a:A n1 MN0b:B VGND", p="VPWR MP0a:A . MP0b:B n1"),
           Island(n="X MN1a:n1 VGND MN1b:A . MN1c:B X", p="X MP1c:n1 m MP1a:A VPWR MP1b:B m")]


def build(t, name="whr__xor2_1"):
    return build_chains(t, name, ISLANDS, {}, {"A": "input", "B": "input", "X": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
