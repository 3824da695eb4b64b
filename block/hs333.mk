# Our hs333 cells on whr_hs333, the platform block/flow.py writes from our views
# (build/block/hs333/platform: pdn.tcl, tapcell.tcl and make_tracks.tcl are ORFS's
# sky130hs ones as shipped; taps whr__tap_1, fill whr__fill_1/2/4).
export PLATFORM = whr_hs333
# double-height cells sit on rows of the tech LEF's unitdbl site
export ADDITIONAL_SITES = unitdbl
