# Cells in progress (not built)

These sources do not route yet with `whr.autoroute` (the router does not converge for these
30-40 transistor cells; see the issue notes), so they live here, outside `cells/`, where
`whr.library` does not look.  The hand CDL of hdlat is already in `cells/` and `whr sens`
sweeps it.  Move a source up to `cells/` once it routes and signs off.

- whr__hdlat_1.py: the paper's hardened latch as a modular cell (groups DL, DICE, C; D latch
  over the C-element, DICE beside them).  Its modules route one at a time; all together
  the router leaves ~25 contested nodes (seeds 1-6, several arrangements tried).
- (whr__dmr_1 and whr__tmr_1 route as modular cells and moved up to cells/.)
- whr__mbl4_shared.py: 4-bit latch, one row, shared wells (the slit variant is not written).
