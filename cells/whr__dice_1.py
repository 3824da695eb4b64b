"""whr__dice_1: DICE latch (Calin, Nicolaidis, Velazco 1996), D, GATE -> Q.  16 transistors,
double height (two rows sharing VPWR).

Storage nodes n1..n4; device names as in the paper's Table I: Pi pulls ni up with gate
n(i-1), Ni pulls ni down with gate n(i+1) (indices mod 4).  While GATE=1 four nfet
access devices (MT1..MT4, as in Calin's cell) write n1 = n3 = D and n2 = n4 = DB (= !D):
each node pair is driven low from one side, which a DICE accepts because its two
pull-ups are then cut by the other pair; Q = !n2 (= D).
Hold state 0101 (n1..n4) leaves P1, P3, N2, N4 off; 1010 leaves P2, P4, N1, N3 off.

Placement, and why: a shared gate net forces N1/P3 (gate n2), N2/P4 (n3), N3/P1 (n4)
and N4/P2 (n1) into one column each.  Every pair of these four columns holds a
sensitive pair of Table I (A-B: P3,N2 / N1,P4; A-C: N1,N3 / P3,P1; A-D: N1,P2 / P3,N4;
B-C: N2,P1 / P4,N3; B-D: N2,N4 / P4,P2; C-D: N3,P2 / P1,N4), so the four columns sit at
the four corners of the cell: A and B at the two ends of row 0, C and D at the two ends
of row 1, with the write gates and inverters between them.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt), L 0.15.
"""
from whr.chains import Island, build_chains

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
GAP = 1      # empty columns after each island: routing room for the four storage nodes

ROW0 = [
    Island(n="n1 N1:n2 VGND", p="n3 P3:n2 VPWR", gap_after=GAP),                                      # column A
    Island(n="DB MND:D VGND", p="DB MPD:D VPWR", gap_after=GAP),                                      # D inverter
    Island(n="n1 MT1:GATE D MT3:GATE n3", gap_after=GAP),                                             # write n1, n3
    Island(n="n2 N2:n3 VGND", p="n4 P4:n3 VPWR", gap_after=GAP),                                      # column B
]
ROW1 = [
    Island(n="n3 N3:n4 VGND", p="n1 P1:n4 VPWR", gap_after=GAP),                                      # column C
    Island(n="n2 MT2:GATE DB MT4:GATE n4", gap_after=GAP),                                            # write n2, n4
    Island(n="Q MNQ:n2 VGND", p="Q MPQ:n2 VPWR", gap_after=GAP),                                      # output
    Island(n="n4 N4:n1 VGND", p="n2 P2:n1 VPWR", gap_after=GAP),                                      # column D
]


def build(t, name="whr__dice_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1])
