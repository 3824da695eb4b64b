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
  its parity through `whr__buf_2` into a hardened latch (`u_par`: its D is about three plain
  latches', and the last `whr__xor2_1` alone left a 0.82 ns edge there at ss with the
  maximum RC, past the block's max_transition), and a `valid` latch stores the tie-HI of
  `whr__conb_1`.  They share one enable net driven by `whr__clkbuf_4`.
* **Check** (`chk` high): a second tree of seven `whr__xor2_1` makes the parity of the stored
  word, one more `whr__xor2_1` compares it with the stored parity bit (`mism`).  `mism` is
  filtered against single-event transients: `whr__inv_1` gives `mism_n`, `whr__buf_2` delays
  it, and the inverting C-element `whr__cel3_1` changes its output only when both agree.
  `whr__maj3_1` with the tie-LO is the AND `mism_f & valid`, driven by the C-element itself
  (its output inverter: 0.15 ns at ss with the maximum RC on hd272; the C-element of one
  static stage drove this net with a 0.90 ns edge, past the 0.75 ns max_transition).
* **Flag**: the error flag is held in the hardened latch `whr__dice_1`; its enable is `chk`
  through `whr__inv_1` + `whr__inv_4`.  The parity bit is held in `whr__dmr_1`, the valid
  bit in `whr__tmr_1` and the top data bit in `whr__hdlat_1` (`netlist.FLAG`, `HARDENED`).
  These dense cells route in the block because every pin of theirs has an escape (SPEC.md
  1.2: a via stack to met3 clear of the cell's metal, which the abstract alone offers the
  router); before that the detailed router left violations at their D, GATE and Q pins.
* The hand netlist is kept as written (`pre_floorplan.tcl`: every signal net and cell
  `dont_touch`, supplies connected first; the clocks are buffered in the netlist, so CTS runs
  with them removed, `pre_cts.tcl` / `post_cts.tcl`).
* Timing: `constraint.sdc` holds the block's entry of `block/timing.yaml` (the numbers are
  there, see "Timing sign-off" below): two latch enables in one cycle, `we` (write) then
  `chk` (check); `d` changes after `chk` falls and is stable before `we` opens; each output
  is wanted before the next edge of its clock.
* Simulation: 64 random words written, checked (no flag), one stored bit (a data latch or the
  parity latch, `force` of its state `IQ`) flipped, checked (flag must rise), released, a new
  word written, checked (flag must fall).  The bench reports the delay from `we` rising at
  the port to the last change of `q` in each write and from `chk` rising to the flag's change
  (below: what that simulation applies).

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
Timing (`constraint.sdc`, the block's entry of `block/timing.yaml`): the eight enables are
one clock; `d` changes after they fall and is stable until they fall again.
Simulation (`tb.v`): every byte written, then 64 random bytes into random words; after each
write all 64 outputs must equal the model; it reports the delay from a `we` bit rising at
the port to the last change of `q`.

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
   * RC extraction: OpenRCX on `6_final.odb` once per RC corner of `timing.yaml`, with that
     corner's rules file of the kit (`signoff/rcx_<rc>/rcx.tcl` writes `<design>.spef`);
   * OpenSTA at each corner of `timing.yaml` (`signoff/sta/sta.tcl` tt, `signoff/sta_ss/sta.tcl`
     ss): our Liberty (and the kit's on hd272) of the corner + `6_final.v` + `6_final.sdc` +
     the corner's derates + the SPEF of the corner's RC, propagated clocks; worst setup/hold
     slack, max-transition and max-capacitance checks, unconstrained endpoints;
   * `timing.py`: those STA scripts and `constraint.sdc` against `timing.yaml` (below);
   * Icarus: `6_final.v` with our Verilog models (and the kit's for its cells), compiled with
     `-gspecify` (below);
   * `<design>_<t>.png` (KLayout render of the GDS), `<design>/report_<t>.json`, the table below.

## What the gate-level simulation applies

`iverilog -g2005 -gspecify`: each of our cells switches after its model's specify delay, the
Liberty's tt delay at the datasheets' point (0.05 ns input slew, 5 fF load; README "Verilog
models and their delays"), per arc, edge and (xor2, maj3) input state.  The benches measure
the delay from an enable's edge at the port to the output's last change and the report keeps
the least and greatest (`sim.delay_ns`, in the table above); `tests/test_block.py` requires
it above zero and within the 5 ns enable pulse, and runs the same bench on the same netlist
without `-gspecify`, where it measures 0.  Not applied:

* the kit's cells' delays: they keep the kit's functional models, which switch with no
  delay.  On hd272 the configuration register's routed netlist holds 112 of them (`buf_4`,
  `buf_6`, `buf_12`, `clkbuf_8`, `clkdlybuf4s50_1`, inserted by ORFS), so its `we->q` is
  the part of the path through our cells only;
* wire delays and each instance's own load and input slew: no SDF is annotated.  OpenSTA's
  `write_sdf` of the routed block writes `COND` IOPATHs for the conditional arcs and
  INTERCONNECT delays from the block's ports; Icarus 13's SDF reader rejects that file
  (`Invalid/malformed COND`, `Could not find intermodpath`);
* timing checks: Icarus reads the models' `$setuphold` (the Liberty's setup and hold) and
  does not run them (`sim.timing_checks_not_run` counts its warnings), so a setup or hold
  violation in the bench would not show here; the STA checks them (above);
* the ss corner: the models carry tt delays.

The bench's margins (the data settle 2 ns before an enable opens, the enable is high 5 ns,
the outputs are read 2 ns after it falls) are wide against these delays; the timing itself
is signed off by the STA.

## Timing sign-off (`timing.yaml`, `timing.py`)

`block/timing.yaml` is the one place for the blocks' timing specification: per design the
clocks (period, waveform, ports), the input and output delays per port group, the input
transition and the output load; for every block the sign-off corners (each a Liberty corner
of `whr.corners`, an RC corner and its derates), the RC corners' rules files and the
max-transition / max-capacitance limits, each with its source in the comments there.  The
numbers are written nowhere else but in `constraint.sdc`, which `timing.py` compares:

    python block/timing.py <t> <design>     # after block/flow.py; exit 1 on a difference

For each corner `timing.py` runs the STA script the flow wrote in OpenSTA without its
reports and its SPEF (Liberty, netlist, `6_final.sdc`, derates, any other command) and has
OpenSTA write the constraints back (`write_sdc`), then compares them with the specification port by port:
clocks (period, waveform edges, source ports, propagated), the input delay of every data
input and the output delay of every output (clock, clock edge, value), the transition on
every input and the load on every output, the derates (early and late, cell and net, clock
and data, rise and fall), both limits, and any constraint the specification does not name
(a false path, case analysis, uncertainty: a difference).  `constraint.sdc` is checked the
same way in the first corner's script.  Every Liberty read must be of the corner (name,
temperature, voltage), and the SPEF must have been written by the `rcx.tcl` beside it, from
the layout of the netlist read, after it, with the corner's rules file.  Every sign-off
runs it (`timing_spec` in the report; a difference fails the block), and
`tests/test_block.py` runs it on the files of the four blocks and on copies with one value
just past the specification (one clock's period either way, one waveform edge, one port's
delay, transition or load, each limit, one corner's derate, one corner's RC or Liberty
swapped for the other's, a false path in the SDC or at the end of a script): each is
reported alone, and copies just inside the tolerance pass.

What it found: ORFS's global route (`scripts/write_ref_sdc.tcl`) redefines a design's only
clock by its period alone, so the configuration register was routed past global route and
signed off with its enable high 0-10 ns (50 % duty), not 0-5 ns as specified (the parity
store, with two clocks, is left alone by that script).  `block/post_grt.tcl`
(`POST_GLOBAL_ROUTE_TCL`, `design.mk`) reads the SDC global route started from again
before ORFS writes `5_1_grt.sdc`, so `6_final.sdc` carries the design's clocks.  And two
nets of the parity store broke the max-transition limit at ss with the maximum RC: the
`whr__xor2_1` driving the hardened parity latch's D (a `whr__buf_2` now drives it, above)
and the C-element driving the AND on hd272 (0.90 ns; 0.77 ns even into one `whr__buf_2`).
`whr__cel3_1`'s output was its C-element stage, whose rising edge came through four pfets
in series (0.65 ns at ss with no load, its Liberty); the cell now drives Q through an
output inverter (cells/whr__cel3_1.py says why), 0.15 ns on that net, and the AND takes
it directly.

RC corners: the kit ships OpenRCX rules at min, nom and max (`$PDK_ROOT/$PDK/libs.tech/
openlane/rules.openrcx.<pdk>.{min,nom,max}.{calibre,magic,spef_extractor}`); the sign-off
uses the `*.calibre` set, tt with nom and ss with max (the platform's own
`rcx_patterns.rules`, with which ORFS wrote `6_final.spef`, is one corner only and is not
used by the sign-off).  Each extraction takes under a second on these blocks.  Limits of
what is signed off:

* hold is checked at tt/nom and ss/max, not at its own worst corner (a fast Liberty with
  the min RC): there is no fast Liberty (UNMET.md);
* the rules files state no temperature: the max RC is the kit's process maximum, not
  scaled to the ss corner's 100 C;
* the derates are flat (one early and one late factor per corner), not depth- or
  distance-based.

## Results

<!-- RESULTS -->
| | whr_parity_store hs333 | whr_parity_store hd272 | whr_config_bank hs333 | whr_config_bank hd272 |
|---|---|---|---|---|
| result | PASS | PASS | PASS | PASS |
| die / core (um) | 70 x 70 / 59.52 x 56.61 | 70 x 70 / 59.8 x 57.12 | 127.675 x 127.675 / 119.04 x 116.55 | 113.88 x 113.88 / 105.34 x 103.36 |
| cell area (um2), utilisation | 860, 26 % | 683, 20 % | 7556, 54 % | 5878, 54 % |
| platform (files as shipped) | whr_hs333 (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes) | sky130hd (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes, config.mk yes) | whr_hs333 (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes) | sky130hd (pdn.tcl yes, tapcell.tcl yes, make_tracks.tcl yes, config.mk yes) |
| instances (with taps, fill) | 505 | 459 | 1492 | 1118 |
| hardened latches | whr__dice_1 1, whr__dmr_1 1, whr__hdlat_1 1, whr__tmr_1 1 | whr__dice_1 1, whr__dmr_1 1, whr__hdlat_1 1, whr__tmr_1 1 | whr__hdlat_1 64 | whr__hdlat_1 64 |
| STA corners tt / ss: Liberty + RC | tt_025C_1v80 + nom, ss_100C_1v60 + max | tt_025C_1v80 + nom, ss_100C_1v60 + max | tt_025C_1v80 + nom, ss_100C_1v60 + max | tt_025C_1v80 + nom, ss_100C_1v60 + max |
| RC extractions: total net C (pF), R (ohm) | nom 0.1123, 1581, max 0.1210, 1861 | nom 0.1102, 1436, max 0.1186, 1679 | nom 0.8600, 10198, max 0.9345, 11793 | nom 0.7038, 8012, max 0.7602, 9122 |
| worst setup slack tt / ss (ns) | 3.186 / 2.767 | 2.971 / 2.314 | 11.785 / 11.674 | 12.204 / 11.956 |
| worst hold slack tt / ss (ns) | 1.334 / 1.508 | 1.348 / 1.533 | 1.978 / 2.038 | 1.979 / 1.936 |
| worst path (tt) | d[0] (input port clocked by chk) -> u_par (positive level-sensitive latch clocked by we), slack 3.186 ns | d[0] (input port clocked by chk) -> u_par (positive level-sensitive latch clocked by we), slack 2.971 ns | d[1] (input port clocked by we) -> r[17]$_DLATCH_P_ (positive level-sensitive latch clocked by we), slack 11.785 ns | d[4] (input port clocked by we) -> r[44]$_DLATCH_P_ (positive level-sensitive latch clocked by we), slack 12.204 ns |
| worst max-transition slack tt / ss (ns) | 0.254 / 0.309 | 0.101 / 0.119 | 0.313 / 0.347 | 0.382 / 0.320 |
| worst max-capacitance slack tt / ss (pF) | 0.0659 / 0.0775 | 0.0654 / 0.0769 | 0.0900 / 0.0894 | 0.0175 / 0.0667 |
| max-transition / max-capacitance violations tt / ss | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
| unconstrained endpoints tt / ss | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| constraints, Liberty, RC as block/timing.yaml | yes | yes | yes | yes |
| STA black boxes (no Liberty) | none | none | none | none |
| Magic drc(full) errors | 0 | 0 | 0 | 0 |
| KLayout sky130A_mr.drc errors (rules run) | 0 (236) | 0 (236) | 0 (236) | 0 (236) |
| netgen LVS | match | match | match | match |
| violations left by the detailed router | 0 | 0 | 0 | 0 |
| gate-level simulation (Icarus) | 64 words, 0 failures, the models' specify delays: we->q 0.285-0.723 ns, chk->err 0.310-0.433 ns | 64 words, 0 failures, the models' specify delays: we->q 0.309-0.763 ns, chk->err 0.326-0.427 ns | 72 words, 0 failures, the models' specify delays: we->q 0.902-0.916 ns | 72 words, 0 failures, the models' specify delays: we->q 0.631-0.660 ns |
| wall time (s) | 63 | 75.7 | 93.2 | 82.5 |
<!-- /RESULTS -->
