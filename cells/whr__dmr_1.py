"""whr__dmr_1: dual-modular-redundant latch, D, GATE -> Q.  32 transistors, double height.

Two D latches (each: its own clock inverter, input transmission gate, m -> mb and
mb -> fb inverters, loop transmission gate; as in whr__dlat_1 without its output
inverter) hold m1 and m2; a static 2-input Muller C-element qn = !(m1&m2 | Q&(m1|m2))
votes them and Q = !qn.  An upset of one latch leaves the C-element holding Q; an upset
of both (a sensitive pair) flips it.  Each latch has its own clock inverter: a shared GN
node would be one strike that opens both latches at once.
Placement, and why: the cell is routed as three modules (group L1, L2, C: each latch's
wires stay inside its own columns; only D, GATE, m1 and m2 join modules).  Every pair
with one device in each latch is a candidate sensitive pair, so the two latches fill
row 0 side by side (a cross-latch pair is at least a latch width apart) and the
C-element sits in row 1 under them.  The closest devices of the two copies (whr audit
--pairs) are then latch 2's clock inverter and latch 1's loop inverter, one island gap
apart (1.09 um on hd272); row 0 has no spare column to widen it, and mirroring a latch only
puts another island pair at that gap, so it stays at no area cost.
m1 and m2 cross the shared VPWR rail to the C-element on li1, in columns free of pfets
in both rows (SPEC.md 2.1: no met2 where the platform's via stacks land); the VGND rails
are joined by an li1 strap in the first column.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains, latch_module

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
COPIES = ("L1", "L2")         # the redundant latches (whr audit --pairs: closest devices of two)
GAP = 1      # empty columns after each module: room for the joins


ROW0 = latch_module(1, GAP) + latch_module(2, GAP)
ROW1 = [
    Island(n="qn NB:m2 . NA:m1 VGND", p="qn PB2:m2 . PA2:m1 w", gap_after=GAP, group="C"),              # C-element stacks
    Island(n="z NB2:m2 VGND NA2:m1 z NQ:Q qn", p="w PB:m2 VPWR PA:m1 w PQ:Q qn", gap_after=GAP, group="C"),  # feedback
    Island(n="VGND MNI:qn Q", p="VPWR MPI:qn Q", group="C"),                                       # Q = !qn
]


def build(t, name="whr__dmr_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1])
