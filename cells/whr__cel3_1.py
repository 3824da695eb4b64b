"""whr__cel3_1: inverting 3-input Muller C-element, Q = 1 for A=B=C=0, Q = 0 for
A=B=C=1, Q keeps its value for any other input.  16 transistors.

State is held by feedback, not by a weak keeper: Q = !(A&B&C | qi&(A|B|C)) with
qi = !Q from an inverter, a fully static gate (no ratioed fight on a write).  The
paper's three-input stack is N9-N8-N7 (gates C, B, A; N9 next to Q) and P9-P8-P7; the
feedback half is NQ (gate qi) over N7b/N8b/N9b in parallel, and PQ in parallel with
the P7b-P8b-P9b stack.  One Euler-path island: the nfet and pfet rows carry the gate
order A, B, C, qi, A, B, C, Q in both rows; three '=' spacers (an extra contact column
of Q, z/w and the rail) give the router room to leave the island.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "celem"
FUNCTION = {"Q": "C(!A,!B,!C)"}       # Muller C-element of the inverted inputs
CELEM = {"inputs": ["A", "B", "C"], "inverting": True}

ISLANDS = [
    Island(n="VGND N7:A . N8:B . N9:C Q", p="w P7b:A . P8b:B . P9b:C Q"),              # the stacks
    Island(n="Q NQ:qi z N7b:A VGND N8b:B z N9b:C VGND", p="Q PQ:qi w P7:A VPWR P8:B w P9:C VPWR"),
    Island(n="VGND MNI:Q qi", p="VPWR MPI:Q qi"),                                      # qi = !Q
]


def build(t, name="whr__cel3_1"):
    return build_chains(t, name, ISLANDS, {}, {"A": "input", "B": "input", "C": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
