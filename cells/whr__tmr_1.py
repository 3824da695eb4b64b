"""whr__tmr_1: triple-modular-redundant latch, D, GATE -> Q.  44 transistors, double height.

Three D latches (each: its own clock inverter, input transmission gate, m -> mb and
mb -> fb inverters, loop transmission gate) hold m1, m2, m3; a majority voter (the mirror
carry gate on mb1..mb3, out = !maj(mb) = maj(m), and an output inverter pair) gives
Q = maj(m1, m2, m3).  One latch upset is outvoted; two (a sensitive pair) are not.  Each
latch has its own clock inverter: a shared GN node would be one strike that opens all
three latches at once.
Placement, and why: the cell is routed as four modules (group L1, L2, L3, V: each
latch's wires stay inside its own columns; only D, GATE and mb1..mb3 join modules).
Latches 1 and 2 fill row 0 left to right, latch 3 the left of row 1 and the voter its
right, so that the rows cross their shared VPWR rail without metal (SPEC.md 2.1: no met2
where the platform's via stacks land):
  * GATE on poly: latch 3 lies column for column under latch 1, so the gates of their
    clock inverters and of their loop transmission gates' pfets stand in line across the
    rail and their poly runs on under it (chains.rail_joins);
  * D on li1: the two latches' input transmission gates put their D strips in one column,
    carried on under the rail (the VPWR li1 rail is cut around it);
  * mb2 on poly: the voter's pull-up stack is written mirrored (MW4, MW3, MW5, MW2, MW1,
    the same circuit) so that MW2's gate stands under latch 2's mb2 inverter;
  * mb1 on li1 in the free columns between the modules (whr.autoroute), the only
    crossing the router draws; mb3 stays in row 1.
Two empty columns after each module (GAP) leave the router room for the joins.  A pair
across latches 1 and 2 is at least a module gap apart, but latch 3 sits under latch 1
and the pfets of the two rows face each other across the rail (whr audit --pairs gives
the closest devices of two copies); raising that costs area.
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains, latch_module

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"
COPIES = ("L1", "L2", "L3")   # the redundant latches (whr audit --pairs: closest devices of two)
GAP = 2      # empty columns after each module: room for the joins


ROW0 = latch_module(1, GAP) + latch_module(2, GAP)
ROW1 = latch_module(3, GAP) + [
    Island(n="ob MNO1:out VGND MNO2:ob Q", p="ob MPO1:out VPWR MPO2:ob Q", group="V"),   # ob = !out, Q = !ob
    # voter, mirrored: out = !(mb1&mb2 | mb3&(mb1|mb2)) = maj(m1, m2, m3)
    Island(n="nb MV4:mb2 VGND MV3:mb1 nb MV5:mb3 out MV2:mb2 . MV1:mb1 VGND",
           p="pb MW4:mb2 VPWR MW3:mb1 pb MW5:mb3 out MW2:mb2 . MW1:mb1 VPWR", group="V"),
]


def build(t, name="whr__tmr_1"):
    return build_chains(t, name, None, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63}, rows=[ROW0, ROW1],
                        poly_crossing=("GATE", "mb2"), strip_crossing=("D",))
