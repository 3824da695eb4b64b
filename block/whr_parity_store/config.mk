# ORFS DESIGN_CONFIG body shared by config_<t>.mk: the parity-checked storage block, a
# structural netlist of our cells.  config_<t>.mk names the platform and adds our cells.
WHR_DESIGN := whr_parity_store
include $(dir $(lastword $(MAKEFILE_LIST)))../design.mk

# structural netlist of our cells: synthesis is skipped
export SYNTH_NETLIST_FILES = $(WHR_BUILD)/whr_parity_store/whr_parity_store.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)

export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.35

# the hand netlist is kept as written: power connected before dont_touch, no resizing,
# no tie cloning, no buffer removal
export PRE_FLOORPLAN_TCL = $(WHR_ROOT)/block/whr_parity_store/pre_floorplan.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
# the clock buffering is in the netlist: CTS runs without clocks (3_place.sdc is read again after it)
export PRE_CTS_TCL  = $(WHR_ROOT)/block/whr_parity_store/pre_cts.tcl
export POST_CTS_TCL = $(WHR_ROOT)/block/whr_parity_store/post_cts.tcl
export CTS_BUF_LIST = whr__clkbuf_4
