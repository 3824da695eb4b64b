# ORFS DESIGN_CONFIG: the parity-checked storage block on ORFS's sky130hd platform as
# shipped (a run-time copy under build/block/hd272/platform), our hd272 cells added.
export WHR_TEMPLATE = hd272
WHR_DESIGN_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
include $(WHR_DESIGN_DIR)../hd272.mk
include $(WHR_DESIGN_DIR)config.mk
