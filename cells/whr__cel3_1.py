"""whr__cel3_1: inverting 3-input Muller C-element, Q = 1 for A=B=C=0, Q = 0 for
A=B=C=1, Q keeps its value for any other input.  18 transistors, 15 sites on hd272.

State is held by feedback, not by a weak keeper: a fully static C-element stage
x = !(A&B&C | qi&(A|B|C)) with qi = !x from an inverter (no ratioed fight on a write),
and an output inverter Q = !qi, so Q = x: the function is the inverting C-element.  The
paper's three-input stack is N9-N8-N7 (gates C, B, A; N9 next to x) and P9-P8-P7; the
feedback half is NQ (gate qi) over N7b/N8b/N9b in parallel, and PQ in parallel with the
P7b-P8b-P9b stack.

Why the output inverter (the standard cells' way of giving a state-holding cell its
drive, as the kit's latches and flops do): Q used to be the stage node itself, and its
rising edge came through four pfets in series (P7|P8|P9, then P7b-P8b-P9b, all
pfet_01v8_hvt 0.63): at ss_100C_1v60 on hd272, 0.65 ns with no load and 1.38 ns at
12 fF (0.05 ns input), past the blocks' 0.75 ns max_transition (block/timing.yaml) into
one whr__buf_2 with the maximum RC.  Folding that pull-up instead (two fingers for each
of its seven pfets: the two-level band takes pfets up to 0.635 um a finger) would add
seven gate columns, half again the cell's width, and its edge would still grow with the
load at the rate of a four-deep pfet path.  The output inverter costs two transistors
and one site; the stage and the loop inverter now drive only each other's gates, Q's
edge is that of one 0.42/0.63 pair (as whr__maj3_1's output), and an edge or a strike
on the output net cannot write the stored state.  Measured (Liberty, ss, hd272, worst
input): rise transition 0.07 ns with no load and 0.35 ns at 12 fF; the delay with no
load is longer, two inverters more (rise 0.69 -> 0.89 ns, fall 0.30 -> 0.54 ns), and
shorter from about 5 fF on (rise at 12 fF 1.45 -> 1.11 ns).

Placement: three islands, the stacks, the feedback half (gate order qi, A, B, C in both
rows) and the two inverters sharing the rail column (Q, qi; the loop inverter's output
qi at the cell's right edge).
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "celem"
FUNCTION = {"Q": "C(!A,!B,!C)"}       # Muller C-element of the inverted inputs
CELEM = {"inputs": ["A", "B", "C"], "inverting": True}

ISLANDS = [
    Island(n="VGND N7:A . N8:B . N9:C x", p="w P7b:A . P8b:B . P9b:C x"),                # the stacks
    Island(n="x NQ:qi z N7b:A VGND N8b:B z N9b:C VGND", p="x PQ:qi w P7:A VPWR P8:B w P9:C VPWR"),
    Island(n="Q MNO:qi VGND MNI:x qi", p="Q MPO:qi VPWR MPI:x qi"),                       # Q = !qi, qi = !x
]


def build(t, name="whr__cel3_1"):
    return build_chains(t, name, ISLANDS, {}, {"A": "input", "B": "input", "C": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
