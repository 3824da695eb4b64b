"""whr__rf_1: a test cell for re-folding (not a library cell).  Drawn on hd272, where a
pfet finger is at most 0.635 um in the two-level band (an nfet 0.42, the narrowest that
still extracts as nfet_01v8, so nfets never merge on the way to hs333):
MP1 (2 x 0.45) fills a whole island; MP4 (3 x 0.45) sits inside a chain.  On hs333
(pfet <= 0.965) MP1 becomes one 0.90 finger and MP4 two 0.675 fingers: MP4 then ends on
the other S/D net and differs in W from its neighbours, which splits its island twice."""
from whr.chains import Island, build_chains

TEMPLATE = "hd272"
ISLANDS = [Island(n="VGND MN1:A Y"),
           Island(p="VPWR MP1:A Y MP1:A VPWR"),
           Island(n="Z MN5:Y Q MN4:B VGND MN6:Y Q"),
           Island(p="Z MP5:Y Q MP4:B VPWR MP4:B Q MP4:B VPWR MP6:Y Q")]
WIDTHS = {"MP1": 0.45, "MP4": 0.45, "MP5": 0.45, "MP6": 0.45}


def build(t, name="whr__rf_1"):
    return build_chains(t, name, ISLANDS, WIDTHS, {"A": "input", "B": "input", "Z": "output"},
                        default_w={"nmos": 0.42, "pmos": 0.63})
