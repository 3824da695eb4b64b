# The placement cells/whr__hdlat_1.py had before it was placed for hardness by layout (main at 59bab00), kept unchanged as
# a must-fail case of `whr audit --pairs`: its paper pairs are 2.05-4.59 um apart (the D latch
# a row above the C-element) and its DICE's P1,P3 / P2,P4 0.47 um (columns stacked across
# VPWR).  tests/test_hardness.py places it (whr.library.placement: no routing) and audits it
# against the targets the current source states.
"""whr__hdlat_1: the hardened latch of Xu Hui and Zeng Yun (a normal D latch and a DICE
latch voted by a 3-input Muller C-element), D, GATE -> Q.  40 transistors, double height.

Device numbering (the paper's Fig. 2 is not in our copy; this defines it so that its
Tables IV and V can be stated):
  P1..P4, N1..N4  DICE core on n1..n4 (Pi: gate n(i-1), Ni: gate n(i+1)), written through
                  nfet access devices MT1..MT4 (n1 = n3 = D, n2 = n4 = DB = !D from MND/MPD;
                  its own inverter keeps the D latch and the DICE apart)
  P5/N5           D-latch inverter n5 -> n6;  P6/N6  D-latch loop inverter n6 -> f6,
                  passed back to n5 by a transmission gate while GATE = 0
  P7/N7, P8/N8, P9/N9   C-element stack devices driven by n1, n3, n5 (P9/N9 next to the
                  output node qn); P7b..P9b, N7b..N9b, PQ, NQ the C-element feedback half
  MNI/MPI         Q = !qn, the output (= D) and the C-element's feedback node
Hold state n1..n6 = 010101 (D = 0) leaves P1, P3, N2, N4, N5, P6 and N9 off, as in the paper.

Placement, and why: a modular cell (groups DL, DICE, C; see whr.autoroute): the D latch
at the left of row 0 above the C-element at the left of row 1, the DICE (columns A, B in
row 0, C, D in row 1, with its write devices and D inverter) beside them, so every join
(D, GATE, n1, n3, n5) is short.  Each module starts on the column parity it routes on
(ALIGN: the router's two poly-contact levels alternate by column).  This gives up
distance on the paper's sensitive pairs (N9, N5), (N9, P6), (P9, P5), (P9, N6), which
join the C-element to the D latch: a row apart instead of the far corners (whr audit
--pairs reports the distances); the DICE pairs keep their columns apart as in whr__dice_1.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
GAP = 1      # empty columns after each island: routing room
ALIGN = {"DL": 1, "C": 0, "DICE": 0}   # first-column parity of each module

ROW0 = [
    Island(n="GN MNC:GATE VGND", p="GN MPC:GATE VPWR", group="DL"),                          # clock inverter
    Island(n="D MT5N:GATE n5 MT6N:GN f6", p="D MT5P:GN n5 MT6P:GATE f6", group="DL"),        # D-latch gates
    Island(n="f6 N6:n6 VGND N5:n5 n6", p="f6 P6:n6 VPWR P5:n5 n6", gap_after=GAP, group="DL"),  # D-latch loop
    Island(n="n1 N1:n2 VGND", p="n3 P3:n2 VPWR", gap_after=1, group="DICE"),                # DICE column A
    Island(n="DB MND:D VGND", p="DB MPD:D VPWR", gap_after=1, group="DICE"),                 # D inverter
    Island(n="n1 MT1:GATE D MT3:GATE n3", gap_after=1, group="DICE"),                        # write n1, n3
    Island(n="n2 N2:n3 VGND", p="n4 P4:n3 VPWR", group="DICE"),                             # DICE column B
]
ROW1 = [
    Island(n="VGND N7:n1 . N8:n3 . N9:n5 qn", p="w P7b:n1 . P8b:n3 . P9b:n5 qn", group="C"),  # C-element stacks
    Island(n="qn NQ:Q z N7b:n1 VGND N8b:n3 z N9b:n5 VGND", p="qn PQ:Q w P7:n1 VPWR P8:n3 w P9:n5 VPWR",
           group="C"),                                                                      # C-element feedback
    Island(n="VGND MNI:qn Q", p="VPWR MPI:qn Q", gap_after=GAP, group="C"),                 # Q = !qn
    Island(n="n3 N3:n4 VGND", p="n1 P1:n4 VPWR", gap_after=1, group="DICE"),                # DICE column C
    Island(n="n2 MT2:GATE DB MT4:GATE n4", gap_after=1, group="DICE"),                       # write n2, n4
    Island(n="n4 N4:n1 VGND", p="n2 P2:n1 VPWR", group="DICE"),                             # DICE column D
]


def build(t, name="whr__hdlat_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1],
                        wells={"align": ALIGN})
