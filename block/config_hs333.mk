# ORFS DESIGN_CONFIG: the parity-checked storage block on whr_hs333 (block/config.mk).
export WHR_TEMPLATE = hs333
# double-height cells (whr__dice_1) sit on rows of the unitdbl site
export ADDITIONAL_SITES = unitdbl
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk
