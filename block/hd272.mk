# Our hd272 cells on ORFS's sky130hd platform, as a user adds a library to it: the
# platform (config.mk, pdn.tcl, tapcell.tcl, make_tracks.tcl, the kit's taps and fill) as
# shipped; our LEF, Liberty and GDS (build/block/hd272/whr, written by block/flow.py) and
# the cells a block must not pick (our taps and fill: the platform inserts its own).
WHR_VIEWS := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)/build/block/hd272/whr
export PLATFORM = sky130hd
export ADDITIONAL_LEFS = $(WHR_VIEWS)/whr_hd272.lef
export ADDITIONAL_LIBS = $(WHR_VIEWS)/whr_hd272__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(WHR_VIEWS)/whr_hd272.gds
export DONT_USE_CELLS += whr__tap_1 whr__fill_1 whr__fill_2 whr__fill_4
# double-height cells sit on rows of the tech LEF's unithddbl site
export ADDITIONAL_SITES = unithddbl
