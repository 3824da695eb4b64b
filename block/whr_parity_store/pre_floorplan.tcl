# the hand netlist is kept as written: its signal nets and cells are dont_touch (no
# buffering, no clock tree, no tie cloning); the supplies are connected before the cells
# are dont_touch (pdn.tcl's global_connect skips dont_touch instances)
set_dont_touch [get_nets *]
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_dont_touch [get_cells *]
