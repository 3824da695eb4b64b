"""whr__tap_1: well tap, 1 site.  VGND to the substrate through a p+ tap, VPWR to the
nwell through an n+ tap.  Placed every 14 um or closer (ORFS tapcell -distance 14,
LU.2/LU.3 latch-up tap distance).  The implant plan follows the kit tap so that our
tap abuts kit hd cells (nsd.2/psd.2); the tap diffusions and contacts are our own."""
from whr.devices import diff_contacts, row_furniture
from whr.layout import Cell
from whr.route import to_rail
from whr.rules import rules
from whr.units import nm

TAP_HALF_WIDTH = 0.095  # 0.19 wide: tap|tap abutment keeps difftap.3 (0.27); licon.7 enclosure taken vertically


KIND = "tap"
FUNCTION = {}

def build(t, name="whr__tap_1"):
    c = Cell(name, t, width=t.site_width, cls="CORE WELLTAP")
    row_furniture(c, tap=True)
    x = t.site_width // 2
    hw = nm(TAP_HALF_WIDTH)
    enc = rules()("licon.tap_enclose_1dir")
    for net, key in (("VGND", "ptap"), ("VPWR", "ntap")):
        y0, y1 = (nm(v) for v in t["tapcell"][key])
        c.add("tap", x - hw, y0, x + hw, y1, net)
        li = diff_contacts(c, x, y0, y1, net, enclose=enc)
        to_rail(c, (x, li[0], li[1], net), net)
    return c
