"""whr__dlat_1: positive-transparent D latch (D, GATE -> Q), the baseline.  12 transistors.

Circuit: GN = !GATE; TG1 (on while GATE=1) passes D to m; m -> MN2/MP2 -> mb;
Q = !mb (MN3/MP3, so Q follows D); the hold loop mb -> MN4/MP4 -> fb -> TG2 (on while
GATE=0) -> m.  Like sky130_fd_sc_hd__dlxtp_1 in function (the kit adds input and clock
buffers: 18 transistors).  Sizes: nfets 0.42, pfets 0.63; the loop inverter is the same
size because TG2 opens when TG1 closes (no fight).
Placement: clock inverter | TG1 and TG2 sharing m, each a split gate column (nfet and
pfet gates on GATE/GN; the second contact of each sits in the island gap) | loop and
output inverters sharing the rail | mb inverter.
"""
from whr.chains import Island, build_chains

KIND = "latch"
FUNCTION = {"Q": "IQ"}
LATCH = {"enable": "GATE", "data_in": "D"}
KIT = "dlxtp_1"

ISLANDS = [
    Island(n="GN MN0:GATE VGND", p="GN MP0:GATE VPWR"),
    Island(n="D MN1:GATE m MN5:GN fb", p="D MP1:GN m MP5:GATE fb"),
    Island(n="fb MN4:mb VGND MN3:mb Q", p="fb MP4:mb VPWR MP3:mb Q"),
    Island(n="VGND MN2:m mb", p="VPWR MP2:m mb"),
]


def build(t, name="whr__dlat_1"):
    return build_chains(t, name, ISLANDS, {}, {"D": "input", "GATE": "input", "Q": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
