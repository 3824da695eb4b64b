"""whr__dice_1: DICE latch (Calin, Nicolaidis, Velazco 1996), D, GATE -> Q.  16 transistors,
double height (two rows sharing VPWR).

Storage nodes n1..n4; device names as in the paper's Table I: Pi pulls ni up with gate
n(i-1), Ni pulls ni down with gate n(i+1) (indices mod 4).  While GATE=1 four nfet
access devices (MT1..MT4, as in Calin's cell) write n1 = n3 = D and n2 = n4 = DB (= !D):
each node pair is driven low from one side, which a DICE accepts because its two
pull-ups are then cut by the other pair; Q = !n2 (= D).
Hold state 0101 (n1..n4) leaves P1, P3, N2, N4 off; 1010 leaves P2, P4, N1, N3 off.

Placement, and why: a shared gate net forces N1/P3 (gate n2), N2/P4 (n3), N3/P1 (n4) and
N4/P2 (n1) into one column each (A, B, C, D), and every two of these columns hold a
sensitive pair of Table I, so each must sit 3.0 um (drain to drain) from the three others.
Two columns stacked across the shared VPWR rail are only 0.47 um apart (their pfets face
each other), so no two sit above one another: the four columns alternate between the rows
along the cell, A (row 0), B (row 1), C (row 0), D (row 1), which puts a row-0 and a row-1
column 3.05 um or more apart (2.0 um across, the rest along the cell), and two columns of
one row (A, C and B, D: pairs of one kind, N1,N3 and P2,P4) four or more um apart.  D's
diffusion is mirrored so that its drains face the cell edge.  The write gates, the D
inverter and the output fill the columns between.
The rows cross their shared VPWR rail on li1 only (SPEC.md 2.1: no met2 where the
platform's via stacks land): n1..n4, DB and GATE each need a column free of pfets in both
rows, so the output island leaves four empty columns before column D (the crossings at the
right), and the VGND rails are joined by an li1 strap in the first column: 20 sites.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt), L 0.15.
"""
from whr.chains import Island, build_chains
from whr.hardness import DICE_TABLE_I

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"

ROW0 = [
    Island(n="n1 N1:n2 VGND", p="n3 P3:n2 VPWR"),                                                     # column A
    Island(n="n1 MT1:GATE D MT3:GATE n3"),                                                            # write n1, n3
    Island(n="DB MND:D VGND", p="DB MPD:D VPWR"),                                                     # D inverter
    Island(n="n3 N3:n4 VGND", p="n1 P1:n4 VPWR"),                                                     # column C
]
ROW1 = [
    Island(n="n2 MT2:GATE DB MT4:GATE n4", gap_after=1),                                              # write n2, n4
    Island(n="n2 N2:n3 VGND", p="n4 P4:n3 VPWR"),                                                     # column B
    Island(n="Q MNQ:n2 VGND", p="Q MPQ:n2 VPWR", gap_after=4),                                        # output
    Island(n="VGND N4:n1 n4", p="VPWR P2:n1 n2"),                                                     # column D, mirrored
]
# what the placement is for (whr audit --pairs checks it on every template)
HARD = {"DICE Table I": {"pairs": DICE_TABLE_I, "min_um": 3.0}}


def build(t, name="whr__dice_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1])
