# Cells in progress (not built)

These sources do not route yet with `whr.autoroute` (the router does not converge for these
30-40 transistor cells; see the issue notes), so they live here, outside `cells/`, where
`whr.library` does not look.  The hand CDL of hdlat is already in `cells/` and `whr sens`
sweeps it.  Move a source up to `cells/` once it routes and signs off.

- whr__hdlat_1.py: the paper's hardened latch as a modular cell (groups DL, DICE, C; D latch
  over the C-element, DICE beside them).  Its modules route one at a time; all together
  the router leaves ~25 contested nodes (seeds 1-6, several arrangements tried).
- (whr__dmr_1 and whr__tmr_1 route as modular cells and moved up to cells/.)
- (whr__mbl4_shared and whr__mbl4_slit route with module alignment and moved up to cells/.)

Session 3 notes on hdlat (a helper's experiments, not committed): PathFinder alone does
not route whr__cel3_1 or whr__dlat_1 as flat cells either: both only route through the
flat router's fallback to greedy rip-up (`Router._negotiate`), which `_route_modules` does
not have, so a C-element or D-latch module cannot route inside a modular cell whatever
its placement (module overlap, MODULE_MARGIN 1-6, row swap, every column parity and gap
tried: 17-44 contested nodes).  A greedy fallback for modular cells (pieces, then joins,
a ripped piece rips its join) routes cel3 as a module, but hdlat still ran out of routes
(best: only n6@DL open, with DL/C/DICE parities 1/0/1 and 5 extra columns after DL).
Next: greedy pieces, then a phase-2 PathFinder over pieces and joins from that start;
or more router capacity (li1 routing).
