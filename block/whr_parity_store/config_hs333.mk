# ORFS DESIGN_CONFIG: the parity-checked storage block on whr_hs333, the platform of our
# hs333 cells with ORFS's sky130hs pdn.tcl, tapcell.tcl and make_tracks.tcl as shipped.
export WHR_TEMPLATE = hs333
WHR_DESIGN_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
include $(WHR_DESIGN_DIR)../hs333.mk
include $(WHR_DESIGN_DIR)config.mk
