# block/: our cells in blocks built by the platform's own flow

```sh
make block                 # both designs on hs333 then hd272: library sign-off, ORFS, block sign-off
make block-hs333           # one template, both designs
python block/flow.py hd272 --design whr_config_bank            # one design
python block/flow.py hs333 --steps signoff                      # re-run one step (prep, orfs, signoff)
python block/netlist.py    # rewrite whr_parity_store/whr_parity_store.v from the cell list
```

## The platform, as a user has it (SPEC.md 2)

* **hd272**: ORFS's `sky130hd` platform, a run-time copy of `$FLOW_HOME/platforms/sky130hd`
  under `build/block/hd272/platform`, not edited: its `config.mk`, `pdn.tcl` (met1
  followpins 0.48 um, met4/met5 straps, via stacks at every strap-rail crossing),
  `tapcell.tcl` (`tapcell -distance 14`, the kit's `tapvpwrvgnd_1`), `make_tracks.tcl`, fill
  (`fill_1..8`) and tie cells.  `hd272.mk` adds our cells as a user adds a library:
  `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS`, `ADDITIONAL_GDS` (our views, `build/block/hd272/whr`),
  `DONT_USE_CELLS += whr__tap_1 whr__fill_*` and the `unithddbl` rows for double-height cells.
* **hs333**: `whr_hs333`, a platform block/flow.py writes from our views (no kit of 3.33 um
  rows here has a CDL, so a kit cell could not pass LVS): `pdn.tcl`, `tapcell.tcl` and
  `make_tracks.tcl` are ORFS's `sky130hs` ones as shipped; taps `whr__tap_1`, fill
  `whr__fill_1/2/4`, tie `whr__conb_1`; the KLayout `.lyt` is made from the sky130hd one
  (the sky130hs one streams routing onto wrong layers).
* Each report records whether those files were byte-equal to the shipped ones
  (`platform.as_shipped`); a block whose were not fails.  No design config or hook places a
  cell, draws a blockage or a power grid (`tests/test_block.py` reads them).
* Cells wider than the gap the platform's taps leave (SPEC.md 2.2) cannot be placed by it
  and are left out of the blocks: they are listed in UNMET.md.

## `whr_parity_store` (`whr_parity_store/`, netlist written by `netlist.py`)

Ports: `d[7:0]`, `we`, `chk` in; `q[7:0]` (stored word), `par` (stored parity), `err` out.

* **Write** (`we` high): an XOR tree of seven `whr__xor2_1` makes the parity of `d`; the word
  goes into latches (`whr__dlat_1`, the top bits into the hardened ones that are left over),
  its parity into a hardened latch (`u_par`), and a `valid` latch stores the tie-HI of
  `whr__conb_1`.  They share one enable net driven by `whr__clkbuf_4`.
* **Check** (`chk` high): a second tree of seven `whr__xor2_1` makes the parity of the stored
  word, one more `whr__xor2_1` compares it with the stored parity bit (`mism`).  `mism` is
  filtered against single-event transients: `whr__inv_1` gives `mism_n`, `whr__buf_2` delays
  it, and the inverting C-element `whr__cel3_1` changes its output only when both agree.
  `whr__maj3_1` with the tie-LO is the AND `mism_f & valid`.
* **Flag**: the error flag is held in the hardened latch `whr__dice_1`; its enable is `chk`
  through `whr__inv_1` + `whr__inv_4`.  The parity bit is held in `whr__dmr_1`, the valid
  bit in `whr__tmr_1` and the top data bit in `whr__hdlat_1` (`netlist.FLAG`, `HARDENED`).
  These dense cells route in the block because every pin of theirs has an escape (SPEC.md
  1.2: a via stack to met3 clear of the cell's metal, which the abstract alone offers the
  router); before that the detailed router left violations at their D, GATE and Q pins.
* The hand netlist is kept as written (`pre_floorplan.tcl`: every signal net and cell
  `dont_touch`, supplies connected first; the clocks are buffered in the netlist, so CTS runs
  with them removed, `pre_cts.tcl` / `post_cts.tcl`).
* Timing (`constraint.sdc`): one 20 ns cycle, `we` high 0-5 ns, `chk` high 10-15 ns; `d`
  changes 1 ns after `chk` falls; outputs 1 ns before the next edge of their clock.
* Simulation: 64 random words written, checked (no flag), one stored bit (a data latch or the
  parity latch, `force` of its state `IQ`) flipped, checked (flag must rise), released, a new
  word written, checked (flag must fall).

## `whr_config_bank` (`whr_config_bank/`, RTL synthesised in ORFS)

A 64-bit configuration register: eight bytes, byte `i` transparent to `d[7:0]` while `we[i]`
is high.  Yosys infers 64 latches and `cells_latch_whr.v` maps every one onto
`whr__hdlat_1` (the platform's `config.mk` sets `LATCH_MAP_FILE` to the kit's latch, so
block/flow.py gives ours on the make command line, which make ranks above every makefile).
`whr__hdlat_1` meets the rail keep-out and fits the tap gap on both templates (SPEC.md 2.1,
2.2), so the block holds its state in 64 of them; block/flow.py takes the first latch of
`BANK_LATCHES` (hdlat, tmr, dmr, dice) that the platform's flow can take, and the report's
`latch` names it: should a later hdlat break either rule, the block falls back and UNMET.md
must list the block's hdlat target (tests/test_block.py).
Timing: the enables are one 20 ns clock, high 0-5 ns; `d` changes 2 ns after they fall.
Simulation (`tb.v`): every byte written, then 64 random bytes into random words; after each
write all 64 outputs must equal the model.

## The flow (`flow.py`, everything generated under `build/block/<t>/`)

1. **prep**: `python -m whr.signoff <t>` (our cells' GDS built from source and signed off),
   `python -m whr.char <t>` if `lib/<t>/` has no Liberty, our views for the flow
   (`build/block/<t>/whr`: the LEF abstract `whr.abstract` writes, the library GDS, Liberty,
   collected CDL, Verilog models), the platform folder, the parity store's netlist.
2. **orfs**: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/<design>/config_<t>.mk NUM_CORES=$(nproc)`.
3. **signoff** on `6_final.gds` (our cells' GDS merged in by ORFS):
   * Magic `drc(full)`, euclidean, on the flattened block (count of `drc listall why` boxes);
   * the kit deck `sky130A_mr.drc` with `feol`, `beol`, `offgrid` (items counted; an error if
     fewer than 100 rule categories ran);
   * LVS: Magic extraction of the whole block against `openroad write_cdl -include_fillers`
     of `6_final.odb` expanded with our CDL (and on hd272 the platform's kit CDL), netgen
     with the kit setup; the must-fail control swaps the first inputs of two of our cells in
     the schematic and must not match;
   * OpenSTA: our Liberty (and the kit's on hd272) at tt and ss + `6_final.v` + `6_final.sdc`
     + `6_final.spef`, propagated clocks, worst setup/hold slack, unconstrained endpoints;
   * Icarus: `6_final.v` with our Verilog models (and the kit's for its cells);
   * `<design>_<t>.png` (KLayout render of the GDS), `<design>/report_<t>.json`, the table below.

## Results

<!-- RESULTS -->
| | whr_parity_store hs333 | whr_parity_store hd272 | whr_config_bank hs333 | whr_config_bank hd272 |
|---|---|---|---|---|
| result | PASS | PASS | PASS | PASS |
| die / core (um) | 70 x 70 / 59.52 x 56.61 | 70 x 70 / 59.8 x 57.12 | 127.675 x 127.675 / 119.04 x 116.55 | 113.88 x 113.88 / 105.34 x 103.36 |
| cell area (um2), utilisation | 847, 25 % | 673, 20 % | 7321, 53 % | 5751, 53 % |
| platform (files as shipped) | whr_hs333 (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes) | sky130hd (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes, config.mk yes) | whr_hs333 (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes) | sky130hd (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes, config.mk yes) |
| instances (with taps, fill) | 513 | 457 | 1501 | 1117 |
| hardened latches | whr__dice_1 1, whr__dmr_1 1, whr__hdlat_1 1, whr__tmr_1 1 | whr__dice_1 1, whr__dmr_1 1, whr__hdlat_1 1, whr__tmr_1 1 | whr__hdlat_1 64 | whr__hdlat_1 64 |
| worst setup slack tt / ss (ns) | 3.099 / 2.742 | 2.845 / 2.253 | 6.840 / 6.812 | 7.347 / 7.222 |
| worst hold slack tt / ss (ns) | 1.355 / 1.536 | 1.387 / 1.592 | 2.033 / 2.123 | 2.034 / 2.030 |
| worst path (tt) | d[0] (input port clocked by chk) -> u_par (positive level-sensitive latch clocked by we), slack 3.099 ns | d[0] (input port clocked by chk) -> u_par (positive level-sensitive latch clocked by we), slack 2.845 ns | d[3] (input port clocked by we) -> r[35]$_DLATCH_P_ (positive level-sensitive latch clocked by we), slack 6.840 ns | d[4] (input port clocked by we) -> r[60]$_DLATCH_P_ (positive level-sensitive latch clocked by we), slack 7.347 ns |
| unconstrained endpoints | 0 | 0 | 0 | 0 |
| STA black boxes (no Liberty) | none | none | none | none |
| Magic drc(full) errors | 0 | 0 | 0 | 0 |
| KLayout sky130A_mr.drc errors (rules run) | 0 (236) | 0 (236) | 0 (236) | 0 (236) |
| netgen LVS | match | match | match | match |
| violations left by the detailed router | 0 | 0 | 0 | 0 |
| gate-level simulation | 64 words, 0 failures | 64 words, 0 failures | 72 words, 0 failures | 72 words, 0 failures |
| wall time (s) | 45 | 56.4 | 66.7 | 74.9 |
<!-- /RESULTS -->
