"""whr__tap_1: well tap, 1 site.  VGND to the substrate through a p+ tap, VPWR to the
nwell through an n+ tap.  Placed every 14 um or closer (ORFS tapcell -distance 14,
LU.2/LU.3 latch-up tap distance).  The implant plan follows the kit tap so that our
tap abuts kit hd cells (nsd.2/psd.2); the tap diffusions and contacts are our own."""
from whr.devices import row_furniture, well_tap
from whr.layout import Cell


KIND = "tap"
FUNCTION = {}

def build(t, name="whr__tap_1"):
    c = Cell(name, t, width=t.site_width, cls="CORE WELLTAP")
    row_furniture(c, tap=True)
    well_tap(c, t.site_width // 2)
    return c
