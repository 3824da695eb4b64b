"""whr__maj3_1: X = majority(A, B, C).  12 transistors, 8 sites, two-level band.

Circuit: the mirror carry gate out = !(A&B | C&(A|B)) (10 transistors) and an output
inverter X = !out.  One diffusion row each for N and P, found as an Euler path, so the
inverter shares the rail column with the carry gate and the gate order out, A, B, C, A,
B is the same in both rows; na/pa are uncontacted series nodes.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt); 1x drive.
"""
from whr.chains import Island, build_chains

KIND = "comb"
FUNCTION = {"X": "(A&B) | (B&C) | (A&C)"}

ISLANDS = [Island(n="X MN6:out VGND MN1:A . MN2:B out MN5:C nb MN3:A VGND MN4:B nb",
                  p="X MP6:out VPWR MP1:A . MP2:B out MP5:C pb MP3:A VPWR MP4:B pb")]


def build(t, name="whr__maj3_1"):
    return build_chains(t, name, ISLANDS, {}, {"A": "input", "B": "input", "C": "input", "X": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
