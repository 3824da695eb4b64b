# the clocks back from the SDC right after CTS
read_sdc $::env(RESULTS_DIR)/3_place.sdc
