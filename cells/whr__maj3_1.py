"""whr__maj3_1: X = majority(A, B, C).  12 transistors, 9 sites, two-level band.

Circuit: the mirror carry gate out = !(A&B | C&(A|B)) (10 transistors) and an output
inverter X = !out.  One diffusion row each for N and P, found as an Euler path, so the
inverter shares the rail column with the carry gate and the gate order out, B, A, A, B, C
is the same in both rows; na/pa are uncontacted series nodes.
Pin access: C has one gate, so its pin is a lone li1 poly-contact pad with no met1 of its
own; a block router must find room over it for an mcon and its met1 pad, and over A and B
room for a via to met2 (or a met1 way out).  C is the last gate, at the cell's right edge,
and its S/D node nb/pb runs on over one empty column (`nb = nb`: a little more diffusion
on that internal node, no device).  A geometric check of the built cells (an approximation
of the detailed router's pin access) found every single-island Euler order without such a
spacer leaving one of these pins unreachable on hd272 or on hs333 (the old order out, A, B,
C, A, B: C under A's met1 strap on hd272, where block routing stopped at DRT-0073); this
order gives each pin a legal mcon / via1 on both templates and signs off, one site wider
(hd272 4.14 um, hs333 4.32 um).  block/flow.py checks the li1-only pins before ORFS runs.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt); 1x drive.
"""
from whr.chains import Island, build_chains

KIND = "comb"
FUNCTION = {"X": "(A&B) | (B&C) | (A&C)"}

ISLANDS = [Island(n="X MN6:out VGND MN4:B nb MN3:A VGND MN1:A . MN2:B out MN5:C nb = nb",
                  p="X MP6:out VPWR MP4:B pb MP3:A VPWR MP1:A . MP2:B out MP5:C pb = pb")]


def build(t, name="whr__maj3_1"):
    return build_chains(t, name, ISLANDS, {}, {"A": "input", "B": "input", "C": "input", "X": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
