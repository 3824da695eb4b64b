# Cells in progress (not built)

Sources here do not route yet with `whr.autoroute`; `whr.library` does not look here.
Move a source up to `cells/` once it routes and signs off.  (Empty: whr__dmr_1, whr__tmr_1,
whr__mbl4_* and whr__hdlat_1 route as modular cells and moved up to cells/.)
