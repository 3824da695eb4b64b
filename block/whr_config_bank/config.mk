# ORFS DESIGN_CONFIG body shared by config_<t>.mk: a 64-bit configuration register in
# whr__hdlat_1, synthesised from RTL.  config_<t>.mk names the platform and adds our cells.
# The platform's config.mk sets LATCH_MAP_FILE to the kit's latch, so the map onto
# whr__hdlat_1 goes on the make command line (block/flow.py does so, onto the next hardened
# latch the flow can take while UNMET.md lists hdlat as one it cannot):
#   make DESIGN_CONFIG=.../config_<t>.mk LATCH_MAP_FILE=<repo>/block/whr_config_bank/cells_latch_whr.v
WHR_DESIGN := whr_config_bank
include $(dir $(lastword $(MAKEFILE_LIST)))../design.mk

export VERILOG_FILES = $(WHR_ROOT)/block/whr_config_bank/whr_config_bank.v

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50
