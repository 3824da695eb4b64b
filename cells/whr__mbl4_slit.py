"""whr__mbl4_slit: whr__mbl4_shared with well slits (same circuit, pins and device names).

Each module (the clock buffer with bit 0, bits 1, 2, 3) gets its own nwell island and its
own tap column (an n+ tap to VPWR in the island, a p+ tap to VGND below it), and
neighbouring islands are a slit apart (whr.chains.slit_columns, from the rules):
  nwell.2a   nwell to nwell spacing 1.27 um (the slit)
  difftap.8  nwell encloses pdiff by 0.18;  difftap.10  nwell encloses the n+ tap by 0.18
  licon.5c   the diffusion ends 0.06 past its last contact column
  LU.2/LU.3  latch-up: every diffusion within the tap distance of a tap of its own well
             (whr__tap_1 every 14 um in the rows; here a tap in every island)
The cell ties its own wells, so it has no VPB/VNB pins (as a tap cell).  The p-region is
the common substrate: SKY130 has no pwell isolation without deep nwell, so the slits
split the pfet bodies (nwell) only; see the datasheet.
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("whr_cells.whr__mbl4_shared", Path(__file__).with_name("whr__mbl4_shared.py"))
shared = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(shared)

KIND = shared.KIND
FUNCTION = shared.FUNCTION
LATCH = shared.LATCH
KIT = shared.KIT
COPIES = shared.COPIES
ISLANDS = shared.ISLANDS
SHARED_VARIANT = "whr__mbl4_shared"     # the datasheet states the slit's area against it


def build(t, name="whr__mbl4_slit"):
    return shared.build(t, name, slit=True)
