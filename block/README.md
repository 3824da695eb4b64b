# block/: a parity-checked storage block on our own cells

```sh
make block                 # hs333 then hd272: library sign-off, ORFS, block sign-off; prints the wall time
make block-hs333           # one template
python block/flow.py hs333 --steps signoff    # re-run one step (prep, orfs, signoff)
python block/netlist.py    # rewrite whr_parity_store.v from the cell list
```

## The design: `whr_parity_store` (`whr_parity_store.v`, written by `netlist.py`)

Ports: `d[7:0]`, `we`, `chk` in; `q[7:0]` (stored word), `par` (stored parity), `err` out.

* **Write** (`we` high): an XOR tree of seven `whr__xor2_1` makes the parity of `d`; the
  word goes into two `whr__mbl4_slit` (`u_w0`, `u_w1`: 4 bits each, one nwell island and tap
  per bit), its parity into `whr__dice_1` (`u_par`), and a `valid` latch (`whr__dlat_1`)
  stores the tie-HI of `whr__conb_1`.  They share one enable net driven by `whr__clkbuf_4`.
* **Shadows** (enable `chk`): `whr__mbl4_shared` (`u_shw`) holds the low nibble, the shared-
  well option beside the slit one; `whr__tmr_1` and `whr__dmr_1` hold q[0] and q[1].
* **Check** (`chk` high): a second tree of seven `whr__xor2_1` makes the parity of the stored
  word, one more `whr__xor2_1` compares it with the stored parity bit (`mism`).
  `mism` is filtered against single-event transients: `whr__inv_1` gives `mism_n`,
  `whr__buf_2` delays it, and the inverting C-element `whr__cel3_1` (A = `mism_n`,
  B = C = delayed `mism_n`) changes its output only when both agree.
  `whr__maj3_1` with the tie-LO is the AND `mism_f & valid`.
* **Flag**: the error flag is held in **`whr__hdlat_1`** (`u_flag`, the paper's hardened
  latch); its enable is `chk` through `whr__inv_1` + `whr__inv_4`.
* `python block/flow.py <t> --word mbl4_shared` puts the word into the shared-well latches
  instead (the slit ones then shadow).  Fill (`whr__fill_1/2/4`) and tap (`whr__tap_1`,
  `tapcell -distance 14`) cells are inserted by the flow.  `netlist.py` fails when a cell of
  `cells/` is not instanced.

31 instances of 15 cell types; with taps and fill every cell of the library is in the GDS.

Timing (`constraint.sdc`): one 20 ns cycle, `we` high 0-5 ns, `chk` high 10-15 ns; `d` changes
1 ns after `chk` falls; outputs 1 ns before the next edge of their clock.

## The flow (`flow.py`, everything generated under `build/block/<t>/`)

1. **prep**: `python -m whr.signoff <t>` (our cells' GDS and .mag built from source and signed
   off), `python -m whr.char <t>` if `lib/<t>/` has no Liberty, the netlist, and the ORFS
   platform folder `build/block/<t>/platform`:
   * LEF: the library's abstract, the text `lib/<t>/whr_<t>.lef` holds (`whr.abstract`,
     SPEC.md 1.1: each pin the shapes of its own net, other nets' metal and every cut as OBS);
   * the library GDS (our cells only, out of the sign-off GDS), Liberty (tt for the flow),
     collected CDL (`whr.lib.collected_cdl`), Verilog models (`whr.verilog`);
   * run-time copies of the kit platform's tech LEF, `make_tracks.tcl` (li1 and met2 x tracks
     moved onto our column grid, `our_tracks`), `setRC.tcl`, `fastroute.tcl`, RC rules; a `.lyt` made from the **sky130hd** one (the sky130hs `.lyt`
     streams routing onto wrong layers);
   * `pdn.tcl`: met1 follow-pins as wide as our rails (hs333 0.49, hd272 0.48 um), met4/met5
     straps as in the kit `pdn.tcl`; `tapcell.tcl`: `tapcell -distance 14` with `whr__tap_1`;
     fill `whr__fill_1/2/4`, tie `whr__conb_1`, site `unit`/`unithd` (+ `unitdbl`/`unithddbl`
     rows for the DICE, `ADDITIONAL_SITES`).
2. **orfs**: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config_<t>.mk NUM_CORES=$(nproc)` (`config_<t>.mk` sets the template and its double-height site, then includes the shared `config.mk`).
   `SYNTH_NETLIST_FILES` skips synthesis.  The netlist is kept as written: every signal net and
   cell is `dont_touch` (no resizing, no tie cloning, no buffer removal); the supplies are
   connected in `PRE_FLOORPLAN_TCL` before that.  The clocks are buffered in the netlist, so CTS
   runs with the clocks removed (`PRE_CTS_TCL`) and `3_place.sdc` is read again after it.
3. **signoff** on `6_final.gds` (our cells' GDS merged in by ORFS):
   * Magic `drc(full)`, euclidean, on the flattened block (count of `drc listall why` boxes);
   * the kit deck `sky130A_mr.drc` with `feol`, `beol`, `offgrid` (items counted; an error if
     fewer than 100 rule categories ran);
   * LVS: Magic extraction of the whole block (hierarchical, our cells as subcircuits) against
     `openroad write_cdl -include_fillers` of `6_final.odb` expanded with our CDL, netgen with the
     kit setup; pass only on "Circuits match uniquely" without property errors in the `.out`;
   * OpenSTA: our Liberty (tt and ss) + `6_final.v` + `6_final.sdc` + `6_final.spef`, propagated
     clocks, worst setup/hold slack, `check_setup -unconstrained_endpoints`;
   * Icarus: `6_final.v` with our Verilog models; 64 random words written, checked (no flag),
     one stored bit (a data latch or the parity latch, `force` of its state `IQ`) flipped,
     checked (flag must rise), released, a new word written, checked (flag must fall);
   * `whr_parity_store_<t>.png` (KLayout render of the GDS), `report_<t>.json`, the table below.

## Results

<!-- RESULTS -->
| | hs333 | hd272 |
|---|---|---|
| result | PASS | PASS |
| die / core (um) | 60 x 60 / 49.44 x 46.62 | 60 x 60 / 49.68 x 48.96 |
| cell area (um2), utilisation | 1041, 45 % | 837, 34 % |
| instances (with taps, fill) | 293 | 427 |
| worst setup slack tt / ss (ns) | 2.714 / 2.441 | 2.375 / 1.937 |
| worst hold slack tt / ss (ns) | 1.429 / 1.644 | 1.452 / 1.694 |
| worst path (tt) | d[4] (input port clocked by chk) -> u_par (positive level-sensitive latch clocked by we), slack 2.714 ns | d[0] (input port clocked by chk) -> u_par (positive level-sensitive latch clocked by we), slack 2.375 ns |
| unconstrained endpoints | 0 | 0 |
| STA black boxes (no Liberty) | none | none |
| Magic drc(full) errors | 0 | 0 |
| KLayout sky130A_mr.drc errors (rules run) | 0 (236) | 0 (236) |
| netgen LVS | match | match |
| violations left by the detailed router | 0 | 0 |
| gate-level simulation | 64 words, 0 failures | 64 words, 0 failures |
| wall time (s) | 312.1 | 301.3 |
<!-- /RESULTS -->

## Known gaps

* `whr__cel3_1` has a Liberty model (statetable cell, one arc per input), so OpenSTA times the
  branch `mism -> u_filt -> u_and -> u_flag`.
* The modular double-height cells (tmr, dmr, hdlat) are placed FIRM between the VDD straps
  with a `whr__tap_1` against each side in both rows (tapcell leaves a FIRM cell's span free;
  without those taps the 13.8-14.4 um hdlat had diffusion > 15 um from a tap: Magic LU.2/LU.3).
* CI (`tests/test_block.py`) runs both templates with `--reuse-signoff`; ~5 min each on 8
  cores (ORFS ~4 min of it).  The 2-core CI time with the block is not measured yet.
