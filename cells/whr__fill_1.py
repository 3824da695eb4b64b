"""whr__fill_1: filler, 1 site.  met1 rails, nwell and implant strips only: no li1
rail (a filler's li1 carries no current; every logic cell ties its own li1 to met1)."""
from whr.devices import row_furniture
from whr.layout import Cell


KIND = "fill"
FUNCTION = {}

def build(t, name="whr__fill_1", sites=1):
    c = Cell(name, t, width=sites * t.site_width, cls="CORE SPACER")
    row_furniture(c, npc=False)
    c.rects = [r for r in c.rects if r.layer not in ("li1", "mcon")]
    return c
