# What every block/<design>/config.mk shares (set WHR_DESIGN before including it): the
# design on its template's platform folder (block/flow.py writes it), its SDC beside it.
WHR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WHR_BUILD := $(WHR_ROOT)/build/block/$(WHR_TEMPLATE)

export PLATFORM_DIR = $(WHR_BUILD)/platform
export DESIGN_NAME = $(WHR_DESIGN)
export DESIGN_NICKNAME = $(WHR_DESIGN)
export SDC_FILE = $(WHR_ROOT)/block/$(WHR_DESIGN)/constraint.sdc
export TNS_END_PERCENT = 100
# the design's clocks back after ORFS's global route redefines a lone clock without its
# waveform (block/post_grt.tcl)
export POST_GLOBAL_ROUTE_TCL = $(WHR_ROOT)/block/post_grt.tcl
