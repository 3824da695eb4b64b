# wholerow-retarget

```sh
make lib TEMPLATE=hd272     # install (venv from pyproject.toml), build every cell, sign off, write lib/hd272/
make test                   # sign-off of every template + pytest (what .ci/run calls)
```

Soft-error-hardened SKY130 latches and their standard-cell library, drawn once as Python
sources on **hd272** (2.72 um rows that abut `sky130_fd_sc_hd`) and moved by the `whr`
tool onto **hs333** (3.33 um rows in the style of `sky130_fd_sc_hs`).

Needs only what the image ships: Magic, netgen, KLayout, ngspice, Yosys, OpenROAD, OpenSTA
(`sta`), Icarus Verilog (`iverilog`, `vvp`), the kit in `$PDK_ROOT/$PDK` (`sky130A`) and
OpenROAD-flow-scripts in `$FLOW_HOME` (the block flow and the kit's `sky130_fd_sc_hs`);
`make` creates `.venv` with the pinned Python packages.  Nothing of this machine is written
into the repository: the kit and ORFS are found from `$PDK_ROOT`/`$PDK` and `$FLOW_HOME`
(`whr.tools.pdk_root`, `flow_home`; unset or not a folder: a one-line error, exit 2), the
shared notes from the repository's parent (`../shared/`).  Tool caches (matplotlib's font
cache, yosys's history, pip, KLayout's `~/.klayout`) go under `build/.home/` (the Makefile
exports `MPLCONFIGDIR`, `XDG_CACHE_HOME`, `XDG_STATE_HOME`, `KLAYOUT_HOME`; `import whr` sets the same), so `HOME` may be empty or
read-only.  `tests/test_portable.py` greps every tracked file of `src`, `tests`, `block`,
`lib`, `cells`, `templates`, `rules`, `.ci`, the README and the Makefile for absolute machine
paths, and runs `whr build` and `python -m whr.views` with an empty read-only `HOME`.

## Layout of the repository

| folder | what |
|---|---|
| `src/whr/` | the package: `template.py` (row templates on laygo2 grids), `rules.py` (rule table), `devices.py` (our MOS template, row furniture), `route.py` (hand routing on the li1/met1 grids), `chains.py` (cells as diffusion islands), `autoroute.py` (the cell router), `layout.py` (cell model), `gds.py` (gdstk writer), `contexts.py` (tap wraps, abutment arrays), `signoff.py` (Magic DRC/extract/LEF, netgen LVS, KLayout deck), `retarget.py` `refold.py` `compact.py` `audit.py` `area.py` (hs333), `hardness.py` (the hardened cells' pair targets and redundant copies), `char/` (RC extraction, functional sims, Liberty), `xcheck/` (the Liberty cross-check: a bench sharing no code with `char/`), `spice.py` (the one ngspice runner, the kit's MOS models), `corners.py` (the one corner table), `unmet.py` (UNMET.md from `targets.yaml` and the measurements), `sens.py` (strike sweeps), `views.py` `verilog.py` `datasheet.py` `pincheck.py` `pinviews.py` `kitcheck.py` (views and their checks), `lef.py` (the LEF reader/writer), `abstract.py` (the LEF abstract), `pinaccess.py` (OpenROAD pin access), `escape.py` (a via stack to met3 at every pin), `lib.py` (committed views), `damage.py` (must-fail copies), `summary.py` (CI table), `kitlib.py` (the kit's own figures), `atomic.py` (temp-and-rename outputs), `procs.py` (children that end with their parent), `tools.py` (kit/ORFS roots, tool runs), `cli.py` |
| `templates/` | `hd272.yaml`, `hs333.yaml`: site, rails, grids, vertical plan, each number with its kit rule or fact |
| `rules/` | `sky130.yaml` rule table (kit rule names), `layers.yaml` GDS layer map |
| `cells/` | one source per cell `whr__<name>_<drive>.py` (`build(template) -> Cell`) and its hand CDL |
| `lib/<template>/` | committed views: LEF abstract, Liberty, Verilog, collected CDL, datasheets |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` third-party inputs |
| `build/` | everything generated (GDS, .mag, extraction, reports); git-ignored |

## Commands

    whr build [cells...] --template hd272     # GDS (gdstk) + .mag (Magic) into build/hd272/
    python -m whr.signoff hd272               # the sign-off harness; table + build/hd272/signoff/signoff.json
    whr retarget cells/whr__xor2_1.py --from hd272 --to hs333   # .mag + GDS into build/hs333/retarget/<cell>/
    python -m whr.signoff hs333               # the whole library, retargeted, signed off on hs333
    whr compact hs333/whr__dice_1 --keep tests/cases/dice_pairs.yaml   # sites: the compaction table below
    whr audit hs333 --pairs --wells [--json] [--all]  # pair distances hs333 vs hd272, hardness targets, nwell islands
    make lib TEMPLATE=hs333                   # sign-off + lib/hs333/ (LEF, derived CDL)
    make retarget-hs333                       # lib/hs333/retarget.md (widths, folds, sign-off, compaction)
    python -m whr.area hs333                  # lib/hs333/area.md (area vs hd272 and kit hs, compaction gain)
    make char-hd272                           # RC extraction, functional sims tt/ss, Liberty lib/hd272/*.lib
    make corners                              # char-<t> of every template, then exit 2: the other corners are not built (UNMET.md)
    make views-hd272 kitcheck-hd272           # Verilog, datasheets, LEF/GDS pin check, pin DIRECTION/USE; kit abutment + XOR
    python -m whr.pinviews hd272 [--lef F]    # every pin's DIRECTION and USE: LEF vs Liberty, Verilog, cell source
    python -m whr.pinaccess hd272             # OpenROAD pin access of every cell, orientation and site parity
    python -m whr.escape hd272                # every signal pin's escape: a via stack to met3 clear of the cell's metal
    python -m whr.railcheck hd272             # no met2/via within 0.38 um of a rail centre (SPEC.md 2.1)
    whr sens whr__dice_1 --corner tt,ss       # double-strike sweep (build/sens/, tests/cases/dice_pairs.yaml)
    whr sens whr__dice_1 --states 0101 --out DIR   # one stored state, files into DIR (the CI run)
    make sens                                 # all five latches, every state, tt+ss; lib/hd272/latches.md sensitivity section
    python -m whr.latchtable hd272            # lib/hd272/latches.md cost section
    make block                                # both blocks through the platform's own ORFS flow (block/README.md)
    python -m whr.summary hd272 hs333         # the CI table: per cell each check, per damage kind its catcher

## Python

The same from Python, from any working folder (a template, here and in the commands'
`--template`, `--from`, `--to`, is a name, `hs333`, or a path, relative to the working
folder or to the repository):

```python
from whr import Template, retarget
t = Template.load("templates/hs333.yaml")
print(retarget("whr__inv_1", "hd272", t).write_mag())
```

It prints the written `build/hs333/retarget/whr__inv_1/mag/whr__inv_1.mag` (needs Magic).
A template is checked when it loads (`whr.template.SCHEMA`: every key with its type,
lengths positive and on the 5 nm grid, ordered pairs ordered); a defect is one error
naming the file and the key, e.g. `x.yaml: band2: missing key`.

## How a cell is drawn

Two kinds of cell source, both pure functions of a template (`build(t) -> Cell`):

* **hand-routed** (inv, buf, clkbuf, conb, tap, fill): our `Mos` template placed by column
  index, one poly-contact level in the mid-row band, li1 routed on the li1 grid by
  `route.py`; sizes as a library designer picks them for each drive.
* **chain cells** (xor2, maj3, the latches, the C-element): the source lists diffusion
  islands as S/D nets and named gates (`"X MN6:out VGND MN1:A . MN2:B out"`, `=` = a spacer
  column, one island = an nfet chain over a pfet chain on the same gate columns).
  `chains.py` places the islands (difftap.3 between them), every gate gets an on-gate
  contact on one of two poly-contact levels (alternating, so poly.2/li.3 hold at the 0.46
  gate pitch; a transmission gate's split column puts its second contact on a free
  neighbouring half-column), and `autoroute.py` routes every net: met1 on half-columns x
  tracks, met2 jumps over the band and between rows, every shape checked against the rule
  table (m1.2, m2.2, ct.2, via.2, notches filled) and, in a single-height cell, kept out
  of the band within 0.38 um of a rail's centre line where the platform's via stacks land
  (SPEC.md 2.1: a via's met2 pad turns along x there), nets negotiated PathFinder-style.
  A cell may be **double height** (`rows=[row0, row1]`, SITE `unithddbl`): row 1 mirrored
  above row 0 sharing VPWR.  Its rows cross the shared rail without metal, so no met2
  lies where a platform's via stack lands (SPEC.md 2.1): a net that stands in one column
  in both rows runs on under the rail on its gate poly or its pfet S/D strip
  (`poly_crossing=` / `strip_crossing=`: whr__hdlat_1 crosses GATE, n1 and n3 on poly,
  whr__tmr_1 GATE and mb2 on poly and D on a strip; `chains.rail_joins` refuses a net out
  of line), the router crosses any other net on an li1 strip in a column free of pfets in
  both rows (an mcon at each end); the VPWR li1 rail is cut around every li1 join under
  the whole met1 rail, and the two VGND rails are joined by an li1 strap in the first column.
* **modular chain cells** (tmr, dmr, hdlat, mbl4): islands carry a `group` (a latch, the
  voter, the C-element).  The router cuts each net into one piece per module, routes every
  piece inside its module's columns (met1 first), then joins the pieces on met2 (and on
  li1 under the shared rail); two pieces joined under the rail by poly or a strip count as
  one.  Pieces and joins are negotiated PathFinder-style; where that does not converge (a
  C-element or a D-latch module), greedy rip-up routes each module as a flat cell of its
  own, from shuffled net orders, and then the joins over the pieces (a piece ripped from
  under its join takes the join along; at most 250 net routes a phase).  whr__hdlat_1 and
  whr__tmr_1 take 1-8 CPU-minutes to route (the model is cached under build/<t>/models/).
  A cell that put met2 over a rail (none does now;
  `python -m whr.railcheck <t>`) would be shorted by a PDN via stack there, and a cell
  wider than the gap the platform's taps leave (SPEC.md 2.2) cannot be placed: the blocks
  (`block/`, run through the platform's own flow) leave such cells out, and UNMET.md lists them.

The two-level band costs drive: in hd272 a routed cell's fingers are at most 0.42 (n) and
0.635 (p) um, so the latches are 1x cells; the hand-routed logic cells use the full band.

## The sign-off harness

For every cell of a template, one GDS holds the cell between two `whr__tap_1` cells
(`<cell>__wrap`) and an abutment array (three rows sharing rails, two of them flipped,
every second cell of row 0 mirrored in X, taps inserted every 12 um).  Then one Magic run
does `drc(full)` on each wrap and the array, extracts every cell and context and writes
each cell's net-resolved LEF (each pin all of its net; `whr.abstract` makes the abstract of
it, below); one netgen run compares each against the hand CDL (pass only if the `.out` file says
`Circuits match uniquely` and has no property errors; the kit's setup compares MOS `w` and `l`
within 1 %).  netgen pairs pins by name, so a cell's LVS (`whr.signoff.netgen_lvs`) also holds
its schematic's `.SUBCKT` line to the cell's port order (SPEC.md 1.4: its signal pins as its
source declares them, then `VGND VNB VPB VPWR`, the order of its LEF): a schematic listing the
ports in another order fails with `port-order`, and the table and `signoff.json`
(`lvs_port_order`) name the cell and both orders.  The same holds on hs333 for the CDL derived
from the hand CDL.  One KLayout run of the kit's
`sky130A_mr.drc` with `feol`, `beol` and `offgrid` on checks the whole GDS (a report with
fewer than 100 rule categories is an error: the deck would have checked nothing).

Cells without devices (tap, fill) give netgen nothing to compare ("empty"); their
connectivity (taps tie VPB to VPWR and VNB to VGND) is proved by the array LVS, whose
schematic is written from the placement list.

Must-fail tests (`tests/test_signoff.py`): the VPWR met1 rail cut with a 0.10 um gap (every
met1 shape of the rail across the cut: a double-height cell draws its shared rail twice)
gives `met1.2` in Magic and `m1.2` in KLayout (a gap 40 nm below the rule: the cases one grid
step past each rule and exactly at it are the DRC edges below); on each template, one sign-off run fails LVS
alone (DRC clean) for whr__inv_1's CDL with MN0 at W=0.55 instead of 0.65 (property errors)
and for whr__xor2_1's with A and X swapped in its `.SUBCKT` line (`port-order`; netgen
matched), and passes the tap beside them.
LVS at its limits (`tests/test_lvs_edges.py`: the sign-off's LVS run on the extracted
netlists the sign-off left under `build/<t>/signoff/spice/`, one netgen process per
template): on the cheapest cell of each drawing style of each template (inv_1, xor2_1,
dice_1) two ports swapped (an input with the output, two inputs, VGND with VPWR) fail
`port-order`; one device's `w` or `l` 1.2 % above or below fails with a property error naming
it, 0.8 % above or below matches; on hs333 the edits are made to the derived CDL (its first
device whose model was substituted) and the hand CDL itself (models not substituted) does
not match; the shared case `c-lvs-edges` (`tests/fixtures/`: A/X and A/B swapped, w +1.19 %,
l +1.33 % fail; w +0.79 %, l +0.80 % match) on hd272's xor2_1.  `tests/test_retarget.py`
does the same to a re-folded `w` of the derived CDL (whr__rf_1 MP1 1 x 0.9, MP4 2 x 0.675 um).

DRC at its limits (`tests/test_drc_edges.py`): for each kind of rule the harness relies on,
a plant one 5 nm grid step (x.1) past the figure of the rule table (`rules/sky130.yaml`, by
its kit name) and one exactly at it, each drawn into a renamed copy of a built cell
(`whr.damage.plant`; the shapes from `beside_rail`, `strip`, `enclosed_mcon`, `well_finger`,
`slit_gap`, placed by the cell's own geometry and refused where they would come near other
shapes of their layer).  All plants of a template go through one DRC run of the harness
(`whr.signoff.drc`: the sign-off's own Magic script and deck run, without extraction, LVS or
the array: each copy in its tap wrap, one Magic drc(full) run, one KLayout run of
`sky130A_mr.drc` with feol, beol and offgrid, each error assigned to its copy's wrap).  One
step past, both engines must name that rule and nothing else; at the rule, both must be
clean; the tap and everything outside the wraps clean.  As measured, the same on hd272 and
hs333:

| kind | plant | past / at (um) | Magic drc(full), past | kit deck, past |
|---|---|---|---|---|
| spacing, m1.2 (the shared case `c-drc-edge`, `tests/fixtures/`) | a 0.30 x 0.30 um met1 square centred on whr__inv_1, its top edge below the VPWR rail's bottom edge | 0.135 / 0.140 | 4 x met1.2 | 1 x m1.2 |
| width, m1.1 | a vertical met1 strip in whr__inv_1, long enough for m1.6 | 0.135 / 0.140 | 1 x met1.1 | 1 x m1.1 |
| enclosure, m1.4 | an mcon on whr__inv_1's Y li1 under a met1 pad enclosing it left and right (m1.5 and m1.6 held above and below) | 0.025 / 0.030 | 2 x met1.4 | 2 x 791_m1.4 |
| well width, nwell.1 | a finger of whr__inv_1's own nwell, 0.84 um tall out of its top edge (above the cell's box, where a flipped row's nwell would merge with it: a plant for the wrap only) | 0.835 / 0.840 | 1 x nwell.1 | 1 x nwell.1 |
| well spacing, nwell.2a | whr__mbl4_slit's first slit narrowed (island 0 drawn on toward island 1; the slit is 2.16 um on hd272, 1.32 um on hs333) | 1.265 / 1.270 | 1 x nwell.2a | 1 x nwell.2a |

The engines name one rule differently: the kit deck reports m1.4's 0.03 um enclosure as
`791_m1.4` (its own `m1.4` is an mcon not covered by met1 at all), Magic as `met1.4`; the
test reads that category and its 0.03 from the deck.  Both engines see each of these five
rules at its edge; the rules not planted (m1.5's one-direction enclosure, m1.6's area, li1,
poly, diffusion, implants, met2 and the vias) have no edge case yet: only the clean sign-off
and the rail cut above speak for them.  The edges catch a harness that checks less: run in a
copy of the sources patched to switch the kit deck's back-end rules off
(`tests/cases/patches/drc_beol_off.patch`; the deck still runs more than 100 rule
categories, so the harness's own guard lets it pass), the met1 pairs of m1.1, m1.2 and m1.4
fail (KLayout 0 items one grid step past) while nwell.1's holds.  The module takes about
20 s on 2 cores (one DRC run per template, about 6.5 s each, the patched run 5 s; the built
models are the sign-off's).
The other damage kinds: see "CI" below.

Device names survive into the extraction: each device's first gate carries a poly label
`<name>^` (a Magic gate attribute), so the extracted netlist has `XMN0`, `XMP0`, ... .

## Using the library in a block: LEF, pin access, footprints, dont_use

The LEF abstract (`lib/<t>/whr_<t>.lef`, SPEC.md 1.1) is in the style of the kit's cells:
each signal pin is the li1/met1/met2 of its own net where its escapes' via stacks land
(below), the supplies are their met1 rails, the rest of the metal and every mcon and via cut are
obstructions, and no obstruction lies over a pin's own metal.  VPB/VNB are drawn on nwell/pwell on hd272 (as
sky130_fd_sc_hd) and named without geometry on hs333 (sky130hs's technology LEF has no well
layers).  Each pin's DIRECTION and USE are those of the cell's other views, as the kit's LEF
pins follow its Liberty: a latch's enable (GATE, Liberty `clock : true`) is USE CLOCK, as the
kit writes its latches' GATE and flip-flops' CLK, the supplies INOUT with USE POWER (VPWR,
VPB) or GROUND (VGND, VNB).  `whr.pinviews` compares every pin of every cell of both
templates, pin by pin, in the LEF, each Liberty corner (`direction`, `clock`, a `pg_pin`'s
`pg_type`), the Verilog model and blackbox (port directions) and the cell source as built
(pin direction and use, its LATCH enable): every view must have the same pins, and each pin
the same DIRECTION and USE in every view that states it; a difference is one line naming the
cell, the pin and the views on each side (`whr__xor2_1/X: DIRECTION INPUT in LEF; OUTPUT in
Liberty ss_100C_1v60, Liberty tt_025C_1v80, Verilog model, Verilog blackbox, cell source`).
`python -m whr.pinaccess <t>` places every cell in every row orientation at an
even and an odd site in rows of the template's ORFS platform (sky130hd / sky130hs tech LEF
and `make_tracks.tcl` as shipped) and runs OpenROAD's pin access analysis: every signal pin
of every placement must get an access point (432 pins in 152 placements per template).
An access point is not yet a route out of a dense cell, so `python -m whr.escape <t>` also
asks every signal pin for an escape (SPEC.md 1.2): a point on a track crossing or a
shape's centre where an mcon / via1 / via2 stack to met3 clears the cell's other metal by
the spacing rules and keeps the rail keep-out.  The cell router reserves one where its
routing leaves a pin none, and the abstract writes each pin only where those stacks land,
so a block's detailed router lands on nothing else.

Every Liberty cell has the footprint of its kind (`whr__hdlat_1`: `whr__hdlat`, SPEC.md
1.3).  In a block, add to the flow's configuration:

    export DONT_USE_CELLS += whr__tap_1 whr__fill_* whr__dice_1 whr__dmr_1 whr__tmr_1 \
                             whr__hdlat_1 whr__mbl4_* whr__cel3_1
    export MATCH_CELL_FOOTPRINT = 1

On hd272 the platform is ORFS's sky130hd as shipped, our views added as a library
(`block/hd272.mk`: `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS`, `ADDITIONAL_GDS`, the kit's taps and
fill); on hs333 a platform of our cells with sky130hs's `pdn.tcl`, `tapcell.tcl` and
`make_tracks.tcl` (block/README.md).  The cells UNMET.md lists against the rail keep-out
or the tap gap (SPEC.md 2) are not for a block yet.
The tap and fill cells are placed by tapcell and filler insertion, not by synthesis; the
hardened storage cells and the C-element are instantiated where the design asks for them
and must never be picked for timing or area.  `dont_use` does not stop a resizer from
swapping an instantiated `whr__hdlat_1` for the faster plain `whr__dlat_1` (OpenROAD's
`repair_timing` does exactly that on a weak latch: `tests/test_footprints.py`);
`MATCH_CELL_FOOTPRINT = 1` with our footprints does.

## Verilog models and their delays

`lib/<t>/whr_<t>.v` (SPEC.md 1), written by `python -m whr.views <t>` (`whr.verilog`), holds
one functional model per cell (from the cell source's KIND, FUNCTION, LATCH or CELEM) and a
specify block read from the template's committed tt Liberty
`lib/<t>/whr_<t>__tt_025C_1v80.lib` with `whr.libread`: **specify paths (rise, fall) and
`$setuphold` limits (setup, hold) in ns at 0.05 ns input slew, 5 fF load** (the datasheets'
point, `whr.kitlib.SLEW_NS` / `LOAD_FF`), bilinear in the tables; the constraint tables at
0.05 ns on both pins (enable and data).  The file's banner states the same.  One path per
timing group of the Liberty:

* logic: `(A -=> Y) = (cell_rise, cell_fall);`, the polarity from `timing_sense`; a group with
  a `when` (`whr__xor2_1`, `whr__maj3_1`) is a state-dependent path,
  `if ((~B & C)) (A +=> X) = (0.2158, 0.2976);`;
* the C-element: one path per input;
* latches, each bit of a multi-bit latch: `(D +=> Q)` (transparent), `(posedge GATE => (Q +: D))`
  (the enable opening), and per data edge `$setuphold (negedge GATE, posedge D, setup, hold,
  notifier);` from the `rise_constraint` / `fall_constraint` of `setup_falling` and
  `hold_falling` (a negative limit is written as the Liberty has it).

A Liberty without one of the cells, without a function input's or a latch bit's arc, with an
arc from a pin the model lacks or with a timing type the writer does not carry stops the
views step with one line naming the file, before anything is written.

What the models do not carry: the delay at one point of each table, so it does not follow a
net's load or an edge's slew (the block's STA does, with the Liberty and the extracted RC);
the tt corner only; no wire delay.  Icarus applies specify paths only with `-gspecify`, and
it does not run timing checks: it reads `$setuphold` and warns "Timing checks are not
supported" once per check; a simulator that runs them gets the Liberty's limits.

Checks (`tests/test_verilog_delay.py`, both templates, about 10 s; "Verilog delays" in the CI
summary, damage kind `verilog-delay`): the reviewers' case `c-verilog-delay`
(`tests/fixtures/c-verilog-delay/`) in Icarus with `-gspecify`; every timing group of every
cell, each output edge (86 per template), simulated in Icarus `-gspecify` from a bench that the
test generates from the Liberty alone (functions, `when`, latch groups, the statetable), each
delay within 1 ps of the Liberty at the point by an interpolation of the test's own; every
`$setuphold` limit (26 per template) read from the model against the constraint tables.
Must-fail copies of the model, each failing alone and naming its cell and arc (the unedited
copy passes): the path whose rise and fall differ most with the two exchanged; the first path
of each of seven kinds (logic, conditional logic, C-element, latch data and enable, multi-bit
latch data and enable) with its rise, then its fall, x2; the `$setuphold` whose limits differ
most with setup and hold exchanged, and the greatest limit x2.  Copies of the Liberty with one
delay table halved (the first conditional logic arc's `cell_fall`, the first latch enable
arc's `cell_rise`): the model written from the copy changes that path alone, and the
committed model compared with the copy fails at that arc alone.

The blocks' gate-level simulation (`block/flow.py`; block/README.md "What the gate-level
simulation applies") runs with `-gspecify`: our cells' specify delays apply, and the benches
measure and report the delay from an enable's edge at the port to the output's last change
(a zero-delay run measures 0).  It does not apply the kit cells' delays (their functional
models switch at once: hd272's configuration register has 112 kit buffers), wire delays, the
delays at each instance's own load and slew, or timing checks.  No SDF is annotated:
OpenSTA's `write_sdf` of a routed block writes `COND` IOPATHs for the conditional arcs and
INTERCONNECT delays from the block's ports, and Icarus 13's SDF reader rejects that file
(`Invalid/malformed COND`, `Could not find intermodpath`).

## hs333 and the retargeter

`templates/hs333.yaml` is the 3.33 um row of `sky130_fd_sc_hs` (SITE `unit` 0.48, 0.49 met1
rails, met1 tracks 0.37/0.185, nwell 1.66..3.52, kit hs implant and tap plans), each number
with its kit fact or rule, but with `nfet_01v8` and `pfet_01v8` (no lvtn, no hvtp).  Its
vertical plan: one poly-contact level at 1.38 for the hand-routed cells (nfets up to 0.955,
pfets up to 1.255 um) and, for the auto-routed cells, the two levels 1.05 / 1.59 with
nfets up to 0.625 and pfets up to 0.965 um per finger (hd272: 0.42 / 0.635).

The cells are drawn once, on hd272 (a source may say `TEMPLATE = "..."`).
`library.build(name, hs333)` calls `whr.retarget.retarget(name, "hd272", hs333)`, which
evaluates the source on hs333: every placement is re-quantised onto the hs333 grids (a
source places by grid index), the rows/rails/wells are hs333's, the device flavours are the
template's (`Template.model()`: `pfet_01v8_hvt` -> `pfet_01v8`) and the same router routes
on the hs333 grids.  Chain cells are **re-folded** first (`whr.refold`, called by
`whr.chains` when the retargeter passes the template in with the re-fold build mode,
`Template.with_mode(refold=True)`; no module-level hook): each run of consecutive fingers
of one device becomes the fewest equal fingers that fit the target band, total W exactly
kept; the nfet and pfet runs on the same gate columns are folded together; a run that now
ends on the other S/D net, or whose W now differs from its diffusion neighbour's (poly.7),
is cut into its own island.  Hand-routed cells (inv, buf, clkbuf, conb, tap, fill) fix their
finger count in code: their folding is kept (it fits the taller band unchanged).  Today's
library cells all keep their folding on hs333 (their fingers are 0.42/0.63 um, and an nfet
cannot merge: two hd272 nfet fingers are at least 0.84 um); `tests/cases/refold/whr__rf_1.py`
is a test cell whose pfets merge (2 x 0.45 -> 0.90, 3 x 0.45 -> 2 x 0.675) and, drawn on
hs333, split again on hd272.

LVS on hs333 compares against schematics derived from the hand hd272 CDL, never from the
layout (`whr.retarget.target_cdl`, written to `build/hs333/cdl/` and collected into
`lib/hs333/whr_hs333.cdl`): each model is replaced by the target's model of the same kind
and a re-folded device's `w`/`m` become W/nf and nf, W its total W in the hand CDL (checked
against the source), nf the re-folder's finger count: the schematic never takes the
re-folder's per-finger W, so a re-fold that draws less W than the source is an LVS error.

`whr compact` moves the islands of a chain cell left along a constraint graph (longest path
over: the cell edge, difftap.3 between neighbouring islands' diffusions (poly.2 checked, never
binding), and for each sensitive pair of `--keep` an edge keeping its drain-diffusion
distance at least the hd272 one); the width stays whole sites, and the router re-routes the
result (one more column per gap until it routes).  It prints the width saved and the
critical path and writes `build/hs333/compact/<cell>.{pkl,json}`.  `whr audit` measures, for
each pair of a cell's pairs file (pairs and the pairs of each triple), the
closest distance between the two devices' drain diffusions (the diffusion of their non-rail
S/D columns between the gate edges) on the target and on the source model, FAIL where the
target is closer (exit 1), and counts nwell islands (connected nwell rectangles).
A cell's pairs file is `tests/cases/<kind>_pairs.yaml`, kind = its name without `whr__` and
the drive suffix (`dice_pairs.yaml`, `dlat_`, `dmr_`, `tmr_`, `hdlat_`; `whr.audit.pairs_path`):
`whr sens` writes it, `whr audit`, the retarget and area reports and the datasheets read it;
`tests/cases/audit/dice_tableI_pairs.yaml` holds the paper's Table I pairs, by hand.

Must-fail (`tests/test_compact.py`): compacted without its pair edges, a cell that packs
tighter brings sensitive pairs closer than on hd272, and the audit FAILs them.  The figures,
per pairs file, are those of this table alone (sites: `sites_before` / `sites_after` of
`build/hs333/compact/<cell>.json`; "with" is `whr compact hs333/<cell> --keep <file>`,
"without" is `whr compact hs333/<cell>`; the audit is of the one without, against that
file).  The test recomputes every figure from its own compactions, the "with" of a
sweep's pairs file from `lib/hs333/area.md` (compacted width; `tests/test_area.py`
regenerates it), and fails where one differs or a pairs file is missing from the table:

| cell | pairs file | sites retargeted | with its pair edges | without | audit of the one without |
|---|---|---|---|---|---|
| whr__dice_1 | `tests/cases/audit/dice_tableI_pairs.yaml` (Table I) | 20 | 19 | 18 | 6 / 12 FAIL |
| whr__dice_1 | `tests/cases/dice_pairs.yaml` | 20 | 20 | 18 | 8 / 36 FAIL |
| whr__dlat_1 | `tests/cases/dlat_pairs.yaml` | 14 | 14 | 14 (nothing to move) | 0 / 28 FAIL |
| whr__dmr_1 | `tests/cases/dmr_pairs.yaml` | 26 | 25 | 24 | 44 / 114 FAIL |
| whr__hdlat_1 | `tests/cases/hdlat_pairs.yaml` | 28 | 28 | 28 (not routed: its rows' poly crossings of the shared rail fall out of line) | 0 / 100 FAIL |
| whr__tmr_1 | `tests/cases/tmr_pairs.yaml` | 28 | 26 | 24 | 92 / 207 FAIL |

Must-fail, a finger lost in re-folding (`tests/test_damage.py -k finger`): the fault is
planted in the re-folder itself, as a patch to a copy of the sources
(`tests/cases/patches/lost_finger.patch`, a deliberate-bug header first): `whr.refold` still
plans m fingers for a device but draws each with the W of m + 1 fingers (one finger's W
lost), and its own refusal of a fold that changes a device's total W goes with it (with that
refusal in place the re-folder stops the build itself).  The victims are chosen by rule,
never by name: every cell the undamaged re-folder changes on hs333 (`whr.damage.refolded`,
asked of every library cell and every test cell of `tests/cases/refold/`; today only the test
cell `whr__rf_1`, MP1 2 -> 1 and MP4 3 -> 2 fingers: no library cell is re-folded on hs333).
Two copies of `src/ cells/ templates/ rules/` (the victims' sources in their `cells/`), one
as it is and one patched, each build the victims on hs333 through the retargeter and sign
them off (Magic DRC and extraction, netgen against the CDL derived from the hand CDL, the
kit KLayout deck; about 13 s on 2 cores).  The unpatched copy matches; the patched copy is
DRC-clean, derives the same schematic, and netgen lists exactly the re-folded devices' `w`
as property errors, in the cell and in its tap wrap (`whr.signoff.property_errors`): MP1
0.45 vs 0.9, MP4 0.45 vs 0.675.  (Before the schematic took W from the hand CDL, the patched
re-folder's own per-finger W went into it and LVS matched.)  Nothing in the product exists
for this test: the retargeter, `whr compact` and `library.placement` pass their build mode
in with the template (`Template.with_mode`), read by `whr.chains`.  A wrap's `.out` names a
subcell's property errors only as "The following cells had property errors": `lvs_result`
now counts that as `property-errors` too (before, the wrap said `match`).

`lib/hs333/area.md` (`python -m whr.area hs333`, checked by `tests/test_area.py` to equal
its regeneration and the built cells' widths): per cell the hd272 source and hs333 width and
area, the kit's `sky130_fd_sc_hs` cell (the source's `KIT` name, else our name; numbers read
from the kit's own Liberty and LEF by `whr.kitlib`) and the width `whr compact` takes off.

The kit's figures beside ours (datasheets, `area.md`, `latches.md`: area, width, delay,
transition, internal energy, leakage, input capacitance) are read by `whr.kitlib` from the
kit's files: `$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/{lib/sky130_fd_sc_hd__tt_025C_1v80.lib,lef/}`
and `$FLOW_HOME/platforms/sky130hs/{lib/sky130_fd_sc_hs__tt_025C_1v80.lib,lef/}`, with the
conventions of `../shared/anchors/kit_tech.md` (bilinear at 0.05 ns / 5 fF, max over the
arc's timing groups).  The anchors CSV `../shared/anchors/kit_cells.csv` is a cross-check
(`tests/test_views.py`: every row equals the kit-read figures to its printed precision) and
the source of the one figure the kit files here lack, the kit's transistor count (no hs
netlist on this machine).

## Multi-bit latches and well slits

`whr__mbl4_shared` and `whr__mbl4_slit` are one circuit (52 transistors: a shared clock
buffer GATE -> GB -> G driving four D latches, each with its own complement of G) in one
row, each bit a module of the router (`wells={'align': ...}` in `build_chains` starts every
bit on the column parity on which a bit routes: the router's two poly-contact levels
alternate by column, and a module that routes at one parity may not at the other).
The slit variant gives each bit (bit 0 with the clock buffer) its own nwell island and a
tap column (`devices.slit_wells` / `tap_columns`): the module gap comes from the rules
(`chains.slit_columns`: licon.5c, difftap.8 / difftap.10 enclosures, nwell.2a spacing, half
the tap), the implant strips give way to the tap cell's plan at each tap, hvtp follows the
islands.  The shared cell is 31-34 um wide, so like any cell that wide it needs a tap of its
own (LU.2 / LU.3: every diffusion within 15 um of a tap; the wrap's DRC flagged it): one
tap column between bits 1 and 2.  Both cells tie their own wells and so have only VPWR and
VGND (no VPB/VNB), as the kit's tap cells.

`whr audit <t> --wells` counts nwell islands from the geometry and compares them with the
islands the placement plans (one per tap column of a slit cell): 4 in `whr__mbl4_slit`, 1 in
`whr__mbl4_shared` on both templates; a copy with a slit bridged by nwell
(`whr.damage.bridge_slits`) counts 3 and FAILs (`tests/test_wells.py`).  The datasheets'
Wells section gives the measured slits and the area overhead of the slit option (hd272
+17.1%, hs333 +8.6%: the slit is 4-5 columns and each bit module starts on an even column)
and what a slit can and cannot isolate in SKY130 (nwell islands yes; the p-substrate is
common without deep nwell).

Characterisation: `make char-<t>` characterises every bit of each multi-bit latch for its
arcs (delay, transition, internal power, pin capacitance) and function, but runs the
setup/hold bisections on bit 0 only (on the 52-transistor extracted netlist they are most
of its ~40 ngspice-minutes a corner) and gives every bit bit 0's setup and hold (one
`latch` group per bit); the cross-check found bits 2 and 3 of whr__mbl4_shared on hd272
1 fJ (40 %) below bit 0's fall power when every bit carried bit 0's tables.
`--multibit=full` does every bit.  The CI fixtures run `multibit="check"`: every bit's
post-layout function in one transient at tt and ss, and one arc re-simulated against the
committed Liberty.
The same check mode applies to every latch of more than 24 devices
(`whr.library.CHECK_DEVICES`: whr__dmr_1, whr__tmr_1, whr__hdlat_1): their setup/hold
bisections and 6x6 grids on 32-44-transistor R+C netlists were ~80 % of the library's
ngspice time, which does not fit the CI's 60 minutes on two cores.  Their tables are
written by `make char-<t>`; CI does **not** regenerate them: it checks their post-layout
function at tt and ss, re-simulates one arc against the committed tables (within 10 %),
compares every committed leakage state with its settled DC figure of the run (within 10 %;
a multi-bit latch's leakage is bit 0's view's, the other data inputs low), and the Liberty
cross-check below simulates **every point of every table** of their committed groups (each
arc's delay, transition and power at all 36 points, setup and hold at all 9, every bit of
the multi-bit latches, both corners, both templates) and their pin capacitance and leakage
per state.  The rule that picks these cells is one (`whr.library.tables_kept`), used by
the characteriser's check mode and by the cross-check.
`python -m whr.char <t> --multibit=check` rewrites `lib/<t>/` keeping those cells'
committed groups in place.

## Characterisation

`python -m whr.char <t>` (`make char-<t>`) extracts every signed-off cell with R and C
(one Magic process a cell: extresist numbers nodes by what the process extracted before), checks it at tt_025C_1v80 and ss_100C_1v60 on the extracted netlist
(every input vector; latches transparent, hold and both edges; tie HI/LO within 2% under
1 uA; tap wells tied) and writes `lib/<t>/whr_<t>__<corner>.lib` (NLDM 6x6, 50% delay,
20-80% slew, the kit's power convention, stated in the file header), byte-identical run to
run.  One arc per cell is re-simulated off-grid and must land within 10% of the table.
Leakage is static power: VDD x (I_VPWR + I_VPB) of a DC operating point (gmin 1e-15, abstol
1e-16).  A latch's operating point cannot pick its stored state by itself, so each (inputs,
stored state) is first written in a transient (latch open with the data, closed, data set,
held 5 ns); every node voltage at its end seeds (`.nodeset`) the DC operating point at the
state's inputs, the stable state nearest the written one, which must still hold it (every
output, and every gate node the write left at a rail, within 10% of VDD of that rail; a latch
that holds only dynamically is refused).  The supply current of the hold itself is not
static: in the redundant latches (32-52 transistors, R+C) nodes charged through nearly-off
devices still draw a 1/t tail of nA after ns (averaged over 2.5 ns of the hold it gave
whr__hdlat_1 8.26 nW at hd272 tt where the settled state draws 0.0158 nW).  The cost: a second
ngspice process per latch and corner (one circuit per state, each re-loading the models), 1-2
ngspice-seconds more per latch and corner.  `tests/test_leakage.py` compares whr__hdlat_1
(hd272 tt) with the reviewers' decks (`tests/fixtures/c-leak-hdlat/`): as written, on the hand
CDL, every held state below 0.1 nW; with the characteriser's gmin, on the same R+C netlist,
each within a factor 2 (they agree within 1%); the former hold average, a patch to a copy of
the sources, is some 480x off and fails it.
The C-element (KIND `celem`) is a Liberty `statetable` cell like the kit's sequential cells:
internal node `IQ` (set when every input agrees, held otherwise), `Q` = `state_function`
`IQ`, one combinational arc per input for that input switching last (the other inputs preset
to the new value, then the pin switches and Q changes), leakage per (inputs, held Q) at the
end of a transient that writes the state (every input at the value that sets it, then one
input at a time to the state's level) and holds it 0.1 s with growing time steps: the
stable DC point of the held state (Q must still be at its level, or the state is not held;
a DC point from scratch can land on the stage's metastable point where the inputs
disagree, and Q is no longer the stage's node that a tie could hold: the cell drives Q
through an output inverter).
`tests/test_char.py` checks the statetable against the Verilog model (iverilog) and that the
committed `lib/hd272/*.lib` equal the regenerated ones (the check-mode latches' groups
excepted: see above).

## The Liberty cross-check

A characteriser checked only against itself passes any error it makes consistently: a
Liberty regenerated by a characteriser that halves every pin capacitance equals its
regeneration.  `python -m whr.xcheck <t>` compares **every entry of every cell** of the
committed Liberty files (both corners) with a bench that shares no code with `whr.char`:

* its own extraction: one Magic process a template over the signed-off layouts, R and C
  (`extresist`; without the wire resistance output transitions came out 15-30 % fast);
* its own reading of what the Liberty claims (`whr.xcheck.model`, on `whr.libread`):
  functions, `latch` groups, the statetable, `when` conditions, the table axes;
* its own stimuli (`whr.xcheck.plan`) and measurement: ngspice writes the waveforms
  (`wrdata`), numpy measures them (50 % delays, 20-80 % transitions, supply energy less the
  window's static energy, input charge over the ramp);
* leakage of each `when` from the state written by a transient and held for one second
  (every slowly charging internal node has settled; where a `when` leaves bits of a
  multi-bit latch open, the range over them), against the state's output level;
* setup and hold by the header's criteria, simulated at the Liberty's value + m (must pass)
  and - m (must fail), m = 20 % + 20 ps.

Only the ngspice runner, the kit's MOS model lines (`whr.spice`) and the corner table are
common.  Points: of the cells whose groups CI does not regenerate (whr__dmr_1, whr__tmr_1,
whr__hdlat_1, whr__mbl4_shared, whr__mbl4_slit: `whr.library.tables_kept`), every point of
every table, every bit (5148 points a corner and template); of every other cell, whose
tables CI regenerates and holds to the committed file point by point within 1 %, of each
6 x 6 table (1, 4), (3, 3), (4, 1) (the middle one also gives the pin capacitance, as the
header defines it) and of each 3 x 3 constraint table (0, 2) and (2, 0).  A factor of 2 at
any of those 5148 points fails, except where the figure is so near zero that the absolute
term of its limit is wider than a factor of 2 (`whr.xcheck.check.shows_factor_of_2`:
144-239 points a corner and template, 3-5 %; nearly all of them setup and hold figures
within 200 ps of zero, about half of those latches' constraint points, since the latch's
own threshold is known only to within the margin, 20 % + 20 ps, and a changed figure is
tested within its own; the rest power of a few fJ): those points are compared, and a
factor of 2 there can pass.  An edge's
window is 2 ns at least (a multi-bit latch's shared enable stage still draws energy
~1.5 ns after its output settled at the smallest loads) and is simulated again 3 and 9
times as long when the output or the supply current has not settled by its end.  Limits (`whr.xcheck.check.TOL`): delay and transition 15 % + 3 ps, power
20 % + 0.2 fJ + 2 % of C VDD^2 / 2, pin capacitance 15 %, leakage 25 % + 0.1 pW; the
cross-check agrees with the characteriser within 3 % on delays, 12 % on transitions
(whr__tmr_1's enable arc at large slew), 10 % on pin capacitance and 1 % on leakage; power
within 8 %, up to 21 % on figures of a few fJ (measured on the committed library, hs333 at
both corners).  It also checks
`timing_sense`, `capacitance` as the mean of rise and fall, `cell_leakage_power` as the mean
of the states, the limits against the tables' axes and that every arc the function implies
is there.  `tests/test_xcheck.py` runs it on both templates and corners (CI) and fails
copies of the Liberty with each table type, a constraint, a pin capacitance or a leakage
off by 2 either way, rise and fall exchanged, a sense flipped, a hold written as the setup,
the greatest state written as `cell_leakage_power` and the greater edge as `capacitance`;
each limit just inside passes and just past fails; of the five latches CI does not
regenerate, at every corner of both templates, one copy of the Liberty with one point of
every one of their tables (drawn with a fixed seed among the points a factor of 2 shows at;
176 tables) doubled or halved, which must fail exactly those points; and the reviewers'
cases in `tests/fixtures/` (a latch's setup and enable arc halved; the characteriser
patched on a copy of the sources to halve pin capacitance, its regenerated Liberty failed;
whr__tmr_1's D->Q cell_fall halved in its smallest-load column on hs333, which must fail
those six points alone).

## Safe outputs, bad input, determinism

* **Nothing half-written, nothing lost.** Every output goes through `whr.atomic`: a
  temporary file or folder beside the target, renamed over it once whole.  `whr build` and
  `whr retarget` check Magic first and stage GDS, Tcl, log and every `.mag` (`--out DIR`
  writes elsewhere than `build/`); the sign-off stages `build/<t>/signoff`; the block flow
  stages its ORFS platform.  `python -m whr.char <t> <cells...>` merges the named cells into
  the existing Liberty (every other cell's group kept, the file as a full run writes it: the
  library never shrinks); every corner is written to a temporary file, all re-simulation
  checks run on those, and only then are all corners renamed together.
* **Children end with their parent** (`whr.procs`: `PR_SET_PDEATHSIG`): pool workers,
  ngspice, Magic and the ORFS tools.  SIGTERM / Ctrl-C end the characteriser with one line
  (exit 143 / 130), no Liberty changed (`tests/test_char_safe.py` kills it by PID and counts
  the processes left: none).
* **Bad input is one line, exit 2**: a template is checked against `whr.template.SCHEMA`
  and `ORDER` at load; keep/pairs files (`whr.audit.load_pairs`) are checked, devices against
  the hand CDL, before anything is built; a cell source that fails to load, raises or
  returns no `Cell` names its file and the cause; an unset `$PDK_ROOT` / `$FLOW_HOME` or an
  unknown kit (`nokit` in the tests) names the variable (`tests/test_inputs.py`,
  `tests/test_portable.py`).
* **Determinism**: every ngspice deck sets `set num_threads=1` itself (the runner refuses a
  deck without it; measured: 2 threads with only `OMP_NUM_THREADS=1`); each sens run has its
  own work folder; the model cache is written per writer; the block bench draws every
  `$random` from one seed (`SIM_SEED`); no wall-clock limit anywhere (`tests/test_outputs.py`
  greps for them).
* **Complete library**: `whr__tap_1` and `whr__fill_1/2/4` are Liberty cells as the kit's
  physical cells are (area, footprint, pg_pins, no timing, leakage 0: no device).

## CI

`.ci/run` first checks every tool and variable that it, `make test`, the tests and the block
flow use (magic, netgen, klayout, ngspice, python3.11, yosys, openroad, sta, iverilog, vvp,
make, git; `$PDK_ROOT`, `$PDK_ROOT/$PDK`, `$FLOW_HOME` set and folders), installs with
apt-get the missing tools Debian packages (openroad and sta are not: a one-line error, exit
2; `.ci/run --check` only checks).  Then (on a fresh clone: the venv from `pyproject.toml`,
then the README's `make test`; `HOME=$(mktemp -d) CI=true bash .ci/run` works) it
rebuilds every cell of both templates from source and signs them off (`make -j$(nproc)
signoff-hd272 signoff-hs333`: Magic `drc(full)` and the kit's KLayout deck with feol, beol
and offgrid on each cell between two taps and on an abutment array, netgen LVS against the
hand CDL or the hs333 CDL derived from it), then runs pytest: RC extraction and ngspice at
tt and ss against each cell's function, one arc re-simulated within 10 % of the committed
table, the committed Liberty equal to the regenerated (OpenSTA reads it; the check-mode
latches' groups are not regenerated in CI), every entry of every cell of the committed
Liberty against the Liberty cross-check (`whr.xcheck`, both templates and corners), the committed LEF,
Verilog, CDL and datasheets equal to the regenerated, the Verilog models' delays and
timing-check limits against the Liberty (every arc, Icarus `-gspecify`), every LEF pin rect on its GDS net,
every pin's DIRECTION and USE the same in the LEF, the Liberty, the Verilog model and
blackbox and the cell source (`whr.pinviews`),
kit abutment and the KLayout XOR of diffusion (65/20), poly (66/20) and met1 (68/20), and
of no other layer, against every kit cell of the same width (both templates; each cell
origin-aligned at the lower left of these layers, ours in R0, MX, MY and R180; a pair is
equal when all three XORs are empty).  It fails for any cell with diffusion or poly that
equals a kit cell.  The cells with neither (whr__fill_1/2/4 and whr__tap_1, rails only on
these layers) do equal kit cells there, on both templates: fill_1 and tap_1 the kit's
fill_1, tap_1 and tapvpwrvgnd_1, fill_2 its fill_2 and tap_2, fill_4 its fill_4 (they differ
from them on li1, whr__tap_1 also on tap: layers the check does not compare).  A cell of two rails cannot
differ from the kit's there and still abut; the check names these equalities, cell and kit
cell, in its output, in the `kit XOR` line of the summary and as `rails=kit` in the `kit xor`
column, and UNMET.md lists them.  Both blocks (the parity store and the configuration register) through
the platform's own ORFS flow with their DRC, LVS, STA and gate-level simulation (both
templates), and the must-fail tests.  Last, `python -m whr.summary hd272 hs333`
prints the table: per template and cell each check (`magic drc`, `klayout drc`, `lvs`,
`func tt`, `func ss`, `arc`, `pins`, `dirs`, `kit xor`), the library checks and a line per block and
template, and one line per damage kind, `damage <kind>: caught by <check> (<victims>)`.
The summary reads only what this run wrote under `build/` (`build/damage.json` and
`build/checks.json` are emptied when pytest starts); a kind with no catch, a
library check that did not pass or a failed cell check fails the run.  Its verdict is also
the test run's own: `make test` writes pytest's JUnit results and exit status
(`build/pytest.xml`, `build/pytest.rc`, removed when it starts), and the summary prints
`tests: pytest exit status N, T tests, K not passed` with one line per test that failed,
errored (a module that did not collect) or was skipped, and says `SUMMARY: FAIL` when any
did, when the exit status is not 0, when a module of `tests/` has no result, or when there
is no result at all (the sign-off stopped `make test` before pytest).
`tests/test_summary.py` runs throwaway suites the same way (one with a deliberately
failing test, one with a module that does not import) and checks the summary fails and
names them.

The damage is done to real built cells, chosen by rule (`whr.damage`), never by name:

| kind | victims (today) | caught by |
|---|---|---|
| spacing | VPWR met1 rail cut below m1.2 in the cheapest cell of each drawing style (hand-routed, chain, double height: inv_1, xor2_1, dice_1); the shared case c-drc-edge, a met1 square 0.135 um below the VPWR rail of inv_1 (0.140 um must pass), both templates | Magic met1.2 and KLayout m1.2 |
| min-width | a met1 strip 0.135 um wide in inv_1 (0.140 um must pass), both templates | Magic met1.1 and KLayout m1.1 |
| enclosure | an mcon enclosed 0.025 um by met1 left and right in inv_1 (0.030 um must pass), both templates | Magic met1.4 and KLayout 791_m1.4 |
| well | an nwell finger 0.835 um wide out of inv_1's nwell (0.840 um must pass); whr__mbl4_slit's first slit narrowed to 1.265 um (1.270 must pass), both templates | Magic and KLayout nwell.1, nwell.2a |
| rule-switch | the sign-off's kit deck run with its back-end rules off (`tests/cases/patches/drc_beol_off.patch` on a copy of the sources; the deck still runs over 100 categories), hd272 | the DRC edges: m1.1, m1.2, m1.4 one grid step past clean in KLayout |
| contact | the drain contacts of the output, same choice (inv_1 Y, xor2_1 X, dice_1 Q) | netgen LVS |
| swap | two inputs whose exchange changes the function (`asymmetric_inputs`: a latch's D and GATE; logic by truth table, so xor2/maj3 are never picked), the three smallest such cells (dlat_1, dice_1, dmr_1) | netgen LVS |
| inner-node | the first internal net with wires, its met1/met2 (li1 in a hand cell), cheapest cell of each style (conb_1 n, xor2_1 m, dice_1 DB) | netgen LVS |
| dice-cut | the DICE storage nodes found in the devices (`dice_nodes`: gates of a rail pfet and a rail nfet pulling two other such nodes): all four of dice_1, n1 of hdlat_1 | netgen LVS |
| lef-pin | a signal pin rect moved off its net, every cell where that is possible, both templates | LEF/GDS pin check |
| lef-direction | the shared case `c-lef-direction` (the abstract writer patched to write whr__xor2_1's X `DIRECTION INPUT`, applied to a copy of the sources, its LEF written by `python -m whr.lib`); copies of the committed LEF with one pin changed (the first cell by name with such a pin): an output written INPUT, an input OUTPUT, the clock pin USE SIGNAL, a data input USE CLOCK, a power pin USE GROUND, a ground pin USE POWER, VPWR INPUT, a pin missing, a pin extra; every pin of every cell given each other DIRECTION and USE and removed, on the views as read; the tt Liberty without a latch's `clock : true`, the Verilog model and the blackbox with xor2_1's X an input (both templates) | LEF directions (`whr.pinviews`) |
| liberty-delay | cell_rise halved in every re-simulated arc, both templates | arc re-simulation |
| liberty-figure | copies of the committed Liberty: each table type (delay, transition, power) of one cell x2 and x0.5; a setup and a hold table x2 and x0.5; the hold written as the setup; rise and fall exchanged on the arc where they differ most; a timing sense flipped; a pin capacitance x2 and x0.5 and the greater edge as `capacitance`; one state's leakage x2 and x0.5 and the greatest as `cell_leakage_power` (both templates); whr__hdlat_1's setup and GATE->Q cell_rise halved at both corners; the characteriser patched to halve pin capacitance, run on a copy (hd272) | the Liberty cross-check (`whr.xcheck`) |
| pair-constraint | every cell with a pairs file that packs tighter on hs333 without its pair edges (the compaction table of "hs333 and the retargeter": "without" below "sites retargeted") | `whr audit --pairs` |
| slit-bridge | each slit of whr__mbl4_slit bridged by nwell, both templates | `whr audit --wells` |
| finger | every cell the re-folder changes on hs333 (`refolded`: today the test cell `tests/cases/refold/whr__rf_1`, MP1 and MP4; no library cell), built by a copy of the sources with `tests/cases/patches/lost_finger.patch` (the re-folder draws each re-folded device one finger's W short) | netgen W property error (the unpatched copy matches) |
| kit-copy | kit inv_1 and nand2_1 copied as drawn, buf_2 mirrored (MY), inv_1 flipped (MX), nand2_1 turned (R180), made in tmp at run time; the kit inv_1's shapes planted under whr__inv_1 in the signed-off library, both templates (that cell alone fails); the kit inv_1 with one poly, diffusion or met1 shape moved 5 nm is not equal | kit XOR |
| stated-figure | the README's compaction table with the DICE's old figures (17 sites with its Table I pair edges, 14 without) and with one pairs file left out | `tests/test_compact.py` (the table against the compactions) |
| user-command | a SPEC.md 3 command that neither works nor is in UNMET.md: a pairs file of another naming, a make target without a rule, a rule that says part is not built (`tests/cases/commands/unmet.mk`) while UNMET.md does not name it | `tests/test_commands.py` |
| port-order | two ports swapped in the `.SUBCKT` line (an input with the output, two inputs, VGND with VPWR) of the cheapest cell of each style on both templates (inv_1, xor2_1, dice_1; hs333: the derived CDL) and the shared case's xor2_1 A/X and A/B | sign-off LVS port order (netgen alone matches) |
| lvs-tolerance | one device's `w` or `l` 1.2 % above and below its value (0.8 % either side must match), same cells and templates; the shared case's w +1.19 %, l +1.33 %; a re-folded hs333 `w` (rf_1 MP1, MP4) | netgen w/l property error |
| unmet-stale | a copy of UNMET.md with one figure of one row changed, and without one row (each row in turn); a copy keeping the row of a target met; a copy of `targets.yaml` with whr__hdlat_1's area target just past its figure (its row must go; just short of it, and between the two templates' figures, it stays), as its D->Q and compaction targets | `python -m whr.unmet --check` (`tests/test_unmet.py`) |
| liberty-leakage | the former leakage method (the supply current averaged over 2.5 ns of a 5 ns hold), a patch to a copy of the sources, on whr__hdlat_1 (the reviewers' case); one committed `when` (the largest) of each check-mode latch in turn x1.11 / x0.89 (x1.09 / x0.91 pass); whr__dlat_1 without its hold loop's transmission gate | the c-leak-hdlat decks (factor 2); the check-mode leakage comparison (10 %); the DC hold check |
| verilog-delay | copies of each template's model: the path whose rise and fall differ most, its two delays exchanged; the first path of each kind (logic, conditional, C-element, latch data and enable, multi-bit latch data and enable), rise x2 and fall x2; the `$setuphold` whose limits differ most, setup and hold exchanged, and the greatest limit x2; copies of the Liberty with one delay table halved (a conditional logic arc, a latch enable arc) | the models against the Liberty (`tests/test_verilog_delay.py`: Icarus `-gspecify` per arc and edge, `$setuphold` limits read) |
| pair-target | whr__hdlat_1's previous placement (`tests/cases/hardness/`); the least-margin pair of each hardness target moved one column at a time until it is one column past the target (hdlat paper pair: the whole D latch moved; a DICE column of dice_1 and hdlat_1), the column before still holding | `whr audit --pairs` (hardness targets) |
| min-max | min and max exchanged in one reduction of a copy of the sources (GNU `patch -p1`, one copy per patch): the shared case c-minmax-latchtable (the latch cost table's faster D->Q edge for the slower) and `tests/cases/patches/minmax_*.patch` (the fastest timing group of a Liberty arc; the sensitivity report's largest node Qcrit, upset and double-strike charge for the smallest; whr sens' strike charge from the smallest Qcrit, its largest upset, Qcrit bracket and double-strike pair; the farthest copies, pair and drain regions for the closest; the datasheet's marks and nwell slits; xcheck's max_transition / max_capacitance against the smallest index) | `tests/test_extremes.py`: each reduction's test on unequal inputs in both orders (the unpatched copy passes) |

Every worst, least or greatest value that is judged, reported or written (the latch cost
table's slower D->Q edge, the sensitivity section's smallest charges, the datasheets' closest
pair of copies, the Liberty cross-check's largest index, ...) is fed unequal inputs in both
orders by a test of `tests/test_extremes.py`, which fails when min and max change places; its
`AUDIT` table lists each such reduction of `src/whr` and `block/`, the test that covers it,
or why none is needed (layout coordinates judged whole by DRC/LVS, OpenSTA's own worst slack).

## Hardness by layout

The hardened latches are placed so that one ion cannot reach both devices of a sensitive
pair.  Each source states what its placement is for (`whr.hardness`): `HARD` targets (pairs
and a distance) and `COPIES` (the island groups that are redundant copies), and says why
its floorplan meets them.  `whr audit <t> --pairs` measures on the built layout (drain
diffusion to drain diffusion, as for the pairs files) and prints per cell the smallest
distance of its pairs file (pairs sharing a drain node are 0 apart: one diffusion; the
closest pair on separate diffusions is printed beside it), every target pair against its
distance, and the closest sensitive devices of two redundant copies; it exits 1 below a
target.  `.ci/run` prints `whr audit hd272 --pairs` and `whr audit hs333 --pairs` (hs333
with the models pytest compacted keeping the full pairs files).  Each latch's datasheet has
a "Hardness by layout" section and a picture with the target's pairs marked.

| cell | target | hd272 | hs333 (retargeted; compacted widths: the table of "hs333 and the retargeter") |
|---|---|---|---|
| whr__hdlat_1 | the paper's four pairs (N5,N9), (N9,P6), (P9b,P5), (P9b,N6) >= half the cell's diagonal | 8.54-9.36 um >= 6.99 | 9.01-9.77 um >= 7.50 |
| whr__hdlat_1 | its DICE's 12 Table I pairs >= 3.0 um | >= 3.157 | >= 3.510 |
| whr__dice_1 | Table I pairs >= 3.0 um | >= 3.048 | >= 3.583 |
| whr__dmr_1 | closest devices of the two latches (reported) | 1.09 um (MC2N, MN1a) | 1.15 |
| whr__tmr_1 | same, three latches | 0.47 um (MF1P, MF3P: latch 3 under latch 1, pfets across VPWR) | 0.47 |
| whr__mbl4_shared / _slit | same, four bits | 1.55 / 3.39 um | 1.63 / 2.59 |

whr__dice_1's four columns alternate between the rows, a row-0 and a row-1 column 3.05 um
or more apart; its output island leaves four empty columns before column D, where the rows
cross the shared VPWR rail on li1 (SPEC.md 2.1), and an li1 strap in its first column joins
the VGND rails: 20 sites (45.04 um2 when it crossed on met2, 50.05 now).  whr__hdlat_1
has the D latch (loop at the left edge) and the C-element (n5 stack at the right edge) in
row 0, and its DICE in row 1 (columns A C B D, seven or more apart, D mirrored), placed so
that GATE, n1 and n3 cross the shared rail on their own gate poly (28 sites).  The `whr sens` tables are computed on the hand schematic.  dmr/tmr/mbl4 are
reported, not moved: the sources say why raising their distance costs area.  Left: the
hs333 slit cell's bit distance (2.59 um) is below hd272's (3.39 um), because hs333's slit
is fewer columns; compaction keeps pairs files only, and mbl4 has none.

Must-fail (`tests/test_hardness.py`): hdlat's previous placement (placed, not routed:
`library.placement`) fails all four paper pairs and P1,P3 / P2,P4 on both templates; for
each target the least-margin pair moved column by column (`damage.move_islands`) fails one
column past the target and holds the column before; a malformed `HARD` is one error naming
the source.

## Status

What is not met or not built yet: `UNMET.md` (no release while it holds a row), written by
`python -m whr.unmet` from the targets (`targets.yaml`, each once with the SPEC.md section or
file that sets it) and the project's measurements: the committed LEF, Liberty and block
reports, the kit's files, and what CI builds (the sign-off GDS for the rail keep-out and the
tap gap, `build/<t>/kit/kitcheck.json`, the `whr compact` results under
`build/hs333/compact/`); a target met has no row.  `.ci/run` runs
`python -m whr.unmet --check` after the summary: it prints the table as measured and fails
the run, naming the first stale row in one line, when the committed file differs
(`tests/test_unmet.py` runs the same check in pytest, with must-fail copies).  CI on a fresh clone with an empty HOME
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2 cores, the machine's other
cores busy with other work): 2504 s (sign-off hs333 115 s / hd272 524 s, pytest 1944 s,
496 tests, all passed) before the cross-check simulated every point of the five latches
whose tables CI does not regenerate.  That adds about 4900 CPU-seconds (2360 hs333, 2510
hd272, both corners; measured on 3 cores a template).  With it, a fresh clone at 061f708
on 2 cores (`taskset -c 6,7`, the machine's other cores partly busy): **4699 s (78 min),
over the 60-minute target** (under the 120-minute limit): sign-off hs333 85 s / hd272
557 s, the hs333 cross-check's simulations beside the hd272 sign-off (`make test`,
`xcheck-cache-hs333`, to use the core that sign-off leaves idle) 1466 s, pytest 3118 s,
686 tests; 684 passed, and the two that failed (the datasheet test still expected a
latch's enable listed with use signal) were mended after it and re-run alone; the summary
said `SUMMARY: FAIL` and named them.

## CI stage times

Fresh clones of main with an empty HOME; `taskset` chooses the cores.  At d95f660 (291
tests), 2 cores (`taskset -c 0,1`) and 6 cores (`taskset -c 2-7`) at once, so the two
shared the machine's memory bandwidth:

| stage | 2 cores | 6 cores |
|---|---|---|
| venv + `pip install -e .[test]` | ~30 s | ~30 s |
| `whr.signoff hs333` / `whr.signoff hd272` (in parallel; hd272 routes whr__hdlat_1, ~5 CPU-min) | 56 s / 281 s | 56 s / 289 s |
| pytest: hd272 characterisation fixture (extraction, tt/ss checks, Liberty) | 307 s | 121 s |
| pytest: hs333 characterisation fixture | 313 s | 101 s |
| pytest: the block through ORFS and its sign-off, both templates at once | 436 s | 230 s |
| pytest: everything else (sign-off, damage, sens, retarget, views, kitcheck, area, audit, inputs) | ~324 s | ~346 s |
| pytest total | 1380 s | 798 s |
| whole `.ci/run` | **1689 s (28.2 min)** | **1115 s (18.6 min)** |

On many cores the hd272 sign-off (routing whr__hdlat_1 is one process, ~5 min) and the
serial rest of pytest are the long poles; on 2 cores the characterisation and the block.
At 6fcee52 (292 tests, the machine otherwise idle) 1353 s on 2 cores and 840 s on 6; at
fe8eb0c (308 tests) 1325 s on 2 cores; with the pin access, footprint and rail keep-out
tests and the re-routed cells (331 tests) 2632 s on 2 cores (see Status).
