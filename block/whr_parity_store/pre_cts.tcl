# the clocks' buffering is in the hand netlist (whr__clkbuf_4 on we, inv_1 + inv_4 on chk)
# and CTS would re-drive dont_touch pins: it runs with the clocks removed
delete_clock [all_clocks]
