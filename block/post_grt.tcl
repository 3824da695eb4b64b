# POST_GLOBAL_ROUTE_TCL of every block (block/design.mk).  ORFS's global route
# (scripts/write_ref_sdc.tcl) redefines a design's only clock by its period alone
# ("create_clock -name <clock> -period <period> <sources>" after writing updated_clks.sdc),
# so the clock's waveform falls back to 50 % duty; 5_1_grt.sdc, the SDC of every later
# stage, and 6_final.sdc then carry that clock, not the design's (block/timing.py found the
# configuration register's enable high 0-10 ns in the SDC it was signed off with).  The SDC
# global route started from (4_cts.sdc: the design's constraints as CTS left them) is read
# again here, before 5_1_grt.sdc is written.
read_sdc $::env(RESULTS_DIR)/4_cts.sdc
