# ORFS DESIGN_CONFIG body shared by config_<t>.mk: a 64-bit configuration register in
# whr__hdlat_1, synthesised from RTL.  config_<t>.mk names the platform and adds our cells.
# The platform's config.mk sets LATCH_MAP_FILE to the kit's latch, so the map onto
# whr__hdlat_1 goes on the make command line (block/flow.py does so, onto the next hardened
# latch the flow can take while UNMET.md lists hdlat as one it cannot):
#   make DESIGN_CONFIG=.../config_<t>.mk LATCH_MAP_FILE=<repo>/block/whr_config_bank/cells_latch_whr.v
WHR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
WHR_BUILD := $(WHR_ROOT)/build/block/$(WHR_TEMPLATE)

export PLATFORM_DIR = $(WHR_BUILD)/platform
export DESIGN_NAME  = whr_config_bank
export DESIGN_NICKNAME = whr_config_bank
export VERILOG_FILES = $(WHR_ROOT)/block/whr_config_bank/whr_config_bank.v
export SDC_FILE      = $(WHR_ROOT)/block/whr_config_bank/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50
export TNS_END_PERCENT = 100
