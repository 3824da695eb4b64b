# ORFS DESIGN_CONFIG: the parity-checked storage block on whr_hd272 (block/config.mk).
export WHR_TEMPLATE = hd272
# double-height cells (whr__dice_1) sit on rows of the unithddbl site
export ADDITIONAL_SITES = unithddbl
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk
