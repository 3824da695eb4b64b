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

Placement, and why: the paper's point is the layout: its four sensitive pairs
(N9,N5), (N9,P6), (P9,P5), (P9,N6) (our P9b: the C-element stack pfet on n5) join the
C-element's n5 stack to the D latch's loop, and Fig. 3 puts them "as far apart as
possible".  So the D latch fills the left of row 0 with its loop inverters (N5/P5, N6/P6)
at the left edge, and the C-element the right of row 0 with its n5 stack (N9, P9b) at the
right: the four pairs are more than half the cell's diagonal apart (whr audit --pairs).
The DICE fills row 1.  Its columns A (N1/P3), B (N2/P4), C (N3/P1), D (N4/P2) each hold a
Table I pair with each other one (see whr__dice_1), so they sit seven or more columns
apart, A C B D from the left, each pair of write gates between two columns whose nodes it
writes (MT1/MT3 between A and C, MT2/MT4 between B and D), the D inverter between C and
B.  A and C, and B and D, hold pairs of one kind (N1,N3 and P1,P3; N2,N4 and P2,P4),
whose drains must be eight columns apart: A starts at the row's first column and D is
mirrored, its drains toward the cell edge (every Table I pair 3.157 um or more apart on
hd272).  That order is chosen for the shared VPWR rail, which the rows cross without metal
(SPEC.md 2.1: no met2 where the platform's via stacks land):
  * n3 and n1 on poly: the C-element's feedback gate N8b/P8 (n3) stands over column B and
    its stack gate N7/P7b (n1) over column D, seven columns on, so each DICE gate's poly
    runs on under the rail into the C-element (chains.rail_joins);
  * GATE on poly: the D latch's first transmission-gate pfet MT6P stands over the write
    gate MT1, whose column has no pfet: one poly line from MT1 to MT6P;
  * D on li1, in a free column between the D latch's loop and its transmission gates (the
    one crossing the router draws); the VGND rails meet on li1 at the left edge.
Only the D latch's n5 joins two modules of one row (on met2, inside the band).  Each
module starts on the column parity it routes on (ALIGN); A leaves two columns after it
and the D latch one after its loop (the D crossing) and two after its clock inverter, so
that the poly lines stand in line.  28 sites (12.88 um), within the platform's tap gap
two rows high on both templates (SPEC.md 2.2).  The placement before this one crossed the
rail on met2 (29 sites); the one before that is tests/cases/hardness/whr__hdlat_1_rowpaired.py.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains
from whr.hardness import DICE_TABLE_I, HALF_DIAGONAL

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
ALIGN = {"DL": 1, "C": 1, "DICE": 1}   # first-column parity of each module
# what the placement is for (whr audit --pairs checks it on every template)
HARD = {"paper pairs (Fig. 3)": {"pairs": [("N5", "N9"), ("N9", "P6"), ("P9b", "P5"), ("P9b", "N6")],
                                 "min": HALF_DIAGONAL},
        "DICE Table I": {"pairs": DICE_TABLE_I, "min_um": 3.0}}

ROW0 = [
    Island(n="n6 N5:n5 VGND N6:n6 f6", p="n6 P5:n5 VPWR P6:n6 f6", gap_after=1, group="DL"),  # D-latch loop, left edge
    Island(n="f6 MT6N:GN n5 MT5N:GATE D", p="f6 MT6P:GATE n5 MT5P:GN D", group="DL"),         # D-latch gates
    Island(n="VGND MNC:GATE GN", p="VPWR MPC:GATE GN", gap_after=2, group="DL"),              # clock inverter
    Island(n="Q MNI:qn VGND N9b:n5 z N8b:n3 VGND N7b:n1 z NQ:Q qn",
           p="Q MPI:qn VPWR P9:n5 w P8:n3 VPWR P7:n1 w PQ:Q qn", group="C"),                # Q = !qn, C-element feedback
    Island(n="qn N9:n5 . N8:n3 . N7:n1 VGND", p="qn P9b:n5 . P8b:n3 . P7b:n1 w", group="C"),  # C-element stacks, right edge
]
ROW1 = [
    Island(n="n1 N1:n2 VGND", p="n3 P3:n2 VPWR", gap_after=2, group="DICE"),                 # DICE column A
    Island(n="n1 MT1:GATE D MT3:GATE n3", group="DICE"),                                     # write n1, n3
    Island(n="n3 N3:n4 VGND", p="n1 P1:n4 VPWR", group="DICE"),                              # DICE column C
    Island(n="DB MND:D VGND", p="DB MPD:D VPWR", gap_after=1, group="DICE"),                 # D inverter
    Island(n="n2 N2:n3 VGND", p="n4 P4:n3 VPWR", group="DICE"),                              # DICE column B
    Island(n="n2 MT2:GATE DB MT4:GATE n4", group="DICE"),                                    # write n2, n4
    Island(n="VGND N4:n1 n4", p="VPWR P2:n1 n2", group="DICE"),                              # DICE column D, mirrored
]


def build(t, name="whr__hdlat_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1],
                        wells={"align": ALIGN}, poly_crossing=("GATE", "n1", "n3"))
