# wholerow-retarget: specification

What the library's views promise a user's flow, each with the check that holds it.

## 1. Views

### 1.1 LEF abstracts

`lib/<t>/whr_<t>.lef` is written by `whr.abstract` from Magic's net-resolved LEF of the
signed-off layout (`lef write`, each pin all the geometry of its net, the rest OBS) and the
cell's GDS, in the style of the kit's cells of the row the template abuts:

| what | in the abstract |
|---|---|
| a signal pin | its own net's li1, met1 and met2 where its escapes' via stacks land (1.2): on the layer a stack starts from, within the spacing rule of the stack's footprint; on its other layers, inside the footprint.  The net's metal farther than the spacing rule from those is an obstruction, the metal between is written as neither (a router keeps the spacing from the pin there anyway) |
| VPWR, VGND | their met1 (the rails); their li1 and met2 are obstructions, as in the kit's cells |
| VPB, VNB | `lef.body_pins` of the template: `well` (hd272, as sky130_fd_sc_hd): the nwell and pwell shapes; `none` (hs333): named without geometry, because sky130hs's technology LEF has no well layer and OpenROAD drops a PORT on an unknown layer (ODB-0176). A cell that ties its wells to the rails (`whr__tap_1`) keeps VPB and VNB as pins |
| OBS | the li1, met1 and met2 of every other net, of a signal net away from its escapes and of the supplies off their rails, and every mcon and via cut of the cell (a router keeps ct.2 / via.2 from them) |
| never | an obstruction over a pin's own metal on the same layer (`whr.abstract.covered_pins`) |
| grid | every coordinate on the manufacturing grid, 0.005 um |
| DIRECTION, USE | every pin's as in the cell's Liberty (each corner), Verilog model and blackbox and source, in the kit's words: `direction` INPUT / OUTPUT / INOUT; USE CLOCK for a pin of `clock : true` (a latch's enable, as the kit's GATE and CLK), else SIGNAL; a supply INOUT, USE POWER (VPWR, VPB) or GROUND (VGND, VNB) |

Checks: `tests/test_pinaccess.py` (the style above, cell by cell); the LEF/GDS pin check
(`whr.pincheck`: every pin shape lies on its net in the GDS, followed through mcon and via
cuts; body pins as the template says); the pin views check (`whr.pinviews`: every pin of
every cell, the same pins and the same DIRECTION and USE in the LEF, each Liberty corner, the
Verilog model and blackbox and the cell source); the committed LEF equals its regeneration.

### 1.2 Pin access

Every signal pin of every cell is reachable by OpenROAD's detailed router (`whr.pinaccess`,
`python -m whr.pinaccess <t>`): every cell of the committed LEF is placed in rows of the
template's ORFS platform (`lef.platform`: sky130hd for hd272, sky130hs for hs333; its
technology LEF and its `make_tracks.tcl` as shipped) in every orientation its SITE and
SYMMETRY allow in a row (N, FN in an N row; FS, S in an FS row), at an even and at an odd
site, and the router's pin access analysis (`pin_access`, met1..met5) must give each signal
pin of each placement at least one access point; no DRT-0073.  Must fail: a copy of the LEF
with one pin hidden as a blanket abstract hides it (the pin only its li1, met1 over it and
its own met1/met2 as obstructions) is named in every orientation, while a second pin hidden
but for the shapes under its access point still passes.

An access point is not yet a route: in a routed block a pin whose every landing is hemmed
in by the cell's own met1 and met2 leaves the detailed router violations it cannot repair
(seen at the hardened latches' D, GATE and Q pins).  So every signal pin also has an
**escape** (`whr.escape`, `python -m whr.escape <t>`): a point on the pin's li1, met1 or
met2 where the stack mcon (from li1) + via1 + via2 (from met2 the via2 alone) in the tech
LEF's via geometry (the default L1M1_PR and M1M2_PR, which OpenROAD's pin access drops on a
pin; M2M3_PR either way round; the via2 on the via1 or one track above or below it; the
via1 on the point, or for an li1 pin also one met1 track above or below it) fits among the cell's other nets: met1 pads m1.2
(0.14 um) from every other met1, met2 pads m2.2 (0.14 um) from every other met2, the
mcon's li1 pad li.3 (0.17 um) from every other li1, the cuts ct.2 / via.2 from every other
cut, the met2 outside the rail keep-out (2.1).  The point lies on a track crossing of the
platform (x on a met2 track, template `grids.met2`; y on a met1 track), where a router's
track search lands, and with its via1 on the point (OpenROAD's pin access takes a metal pin
up only there: through a met1 jog it left a short at whr__tmr_1's Q); an li1-only pin, as
the kit's cells have, may also escape at the centre of one of its shapes and through a met1
jog (near a rail, where a via1 on the point would enter the keep-out).  met3 is never drawn in a cell, so from the via2 the router leaves in
any direction.  Where the routing of a cell leaves a pin without one, the cell router
reserves a stack (`whr.autoroute`, `Router.escape_sites` / `reserve`): on one of the pin's
gate contacts, else on a met1 node of its routing, else at the end of a met1 or met2 step
of half a column or one and a half off it; the routing is then repaired around the stack
(the nets it displaces are routed again, the pin's own routing kept).  The abstract writes
each pin only where its escapes' stacks land (1.1), so a router lands nowhere else: a
detailed router also lands on a pin's shapes away from its access points, and on a
hemmed-in stretch of the pin it leaves violations (seen at whr__dice_1's D on hs333 while
the pin was all its net's metal).  Checks (`tests/test_escape.py`): each kind of neighbour
just inside and just past its rule on either side; a metal pin off the tracks has no
escape, an li1 pin at its centre has; every pin of both committed LEFs has an escape and is
written only where its stacks land; a LEF copy with one pin's escapes under met2 names that
pin alone; without the reservation (a patch to a copy of the sources) the C-element's
inputs A and B on hd272 have none.

### 1.3 Liberty footprints and the cells a block should not pick

Every cell of every Liberty has `cell_footprint` of its own kind: its name without the
drive suffix (`whr__inv_1` and `whr__inv_4`: `whr__inv`; `whr__hdlat_1`: `whr__hdlat`).
A hardened latch never shares a footprint with a plain, DMR or TMR latch, so a resizer told
to match footprints (ORFS `MATCH_CELL_FOOTPRINT=1`, OpenROAD `-match_cell_footprint`)
cannot swap it.  Checked by `tests/test_footprints.py`: OpenROAD's resizer, on a
`whr__hdlat_1` too weak for its load, keeps it with the committed Liberty and swaps it for
`whr__dlat_1` when its footprint is the plain latch's or when the Liberty has none.

A block's flow sets, beside its own choices:

    export DONT_USE_CELLS += whr__tap_1 whr__fill_* whr__dice_1 whr__dmr_1 whr__tmr_1 \
                             whr__hdlat_1 whr__mbl4_* whr__cel3_1
    export MATCH_CELL_FOOTPRINT = 1

`whr__tap_1` and the fill cells are physical cells (tapcell and filler insertion place
them).  The hardened storage cells (DICE, DMR, TMR, the hardened latch, the multi-bit
latches) are instantiated by the designer where the state must survive a strike: a
synthesis or resizing tool picking one for timing or area would spend 3-5x the area where
nobody asked for hardness.  The C-element `whr__cel3_1` is a filter with state (a Liberty
`statetable`), not a logic function for mapping.  `dont_use` keeps tools from picking these
cells; it does not keep a resizer from swapping an instantiated one for a plain latch:
`MATCH_CELL_FOOTPRINT = 1` does (or `set_dont_touch` on the instances).

### 1.4 Port order

A cell's LEF PINs and its schematic's `.SUBCKT` line (the hand CDL in `cells/`, the hs333 CDL
derived from it, the collected `lib/<t>/whr_<t>.cdl`) list its ports in one order
(`whr.lef.port_order`): its signal pins in the order its source declares them (the layout's
signal ports follow it), then the supply pins it has, `VGND VNB VPB VPWR`.  The Verilog models
list the same signal pins outputs first, then `VPWR VGND VPB VNB`, as the kit's models do.
A netlist that instantiates a cell by position (a block's CDL, a user's SPICE) can rely on
the CDL order.  It is not the kit's CDL order (inputs, supplies, outputs, e.g.
`.SUBCKT sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X`): a netlist written for a kit
cell does not take ours by position.

Checks: the sign-off's LVS of each cell (`whr.signoff.netgen_lvs`) fails a schematic whose
`.SUBCKT` line lists the ports in any other order or set (`port-order`; netgen itself pairs
pins by name and would match), naming the cell and both orders in the table and in
`signoff.json`; `tests/test_lvs_edges.py` swaps an input with the output, two inputs and the
rails of a cell of each drawing style on both templates, and checks that the committed LEF,
CDL and Verilog follow the order.

## 2. Cells in a user's block

A user puts our cells into a block with the platform's own flow: on hd272 ORFS's sky130hd
platform as shipped (its `config.mk`, `pdn.tcl`, `tapcell.tcl`, `make_tracks.tcl`, the kit's
taps and fill), our LEF, Liberty and GDS added by the design config (`ADDITIONAL_LEFS`,
`ADDITIONAL_LIBS`, `ADDITIONAL_GDS`) and our taps and fill `dont_use`; on hs333 a platform
of our cells whose `pdn.tcl`, `tapcell.tcl` and `make_tracks.tcl` are ORFS's sky130hs ones
as shipped.  No placement, blockage or power grid of our own.  `block/` proves it with two
blocks on each template (`block/README.md`); their reports say whether the platform's
files were byte-equal to the shipped ones, and a block whose were not fails.

### 2.1 Rail keep-out

A cell is placed at any site of a row, and the platform's power grid (ORFS sky130hd and
sky130hs `pdn.tcl`: met1 followpins 0.48 um wide on every rail, met4 straps every
27.14 um, a met1->met4 via stack at every strap-rail crossing whose met2 and met3 pads are
0.48 um high on the rail) may drop a via stack on any point of a rail.  So no met2, via1 or
via2 shape of a cell may come nearer than **0.38 um** to the centre line of any of its rails
(rules `pdn.rail_keepout` = `pdn.followpin_width` / 2 + m2.2 = 0.24 + 0.14 um).  Checked by
`whr.railcheck` (`python -m whr.railcheck <t>`) on every cell of the sign-off GDS; a shape
5 nm inside the band, on either side of a rail, is reported with the cell and the rail
(`tests/test_railcheck.py`).  The cell router holds every cell to it: a via's met2 pad
turns along x where its long side would enter the band, and a double-height cell crosses
its shared VPWR rail without metal: a net that stands in one column in both rows runs on
under the rail on its own gate poly (gate to gate, or from an nfet gate through a column
with no pfet) or pfet S/D li1 strip (`build_chains(..., poly_crossing=, strip_crossing=)`,
`chains.rail_joins`; a net out of line is refused), any other net on an li1 strip in a
column free of pfets in both rows (an mcon at each end); the VPWR li1 rail is cut around
every li1 join under the whole met1 rail, and the two VGND rails meet on an li1 strap in
the first column.  Every cell meets the keep-out on both templates.

### 2.2 Tap gap

The platform's `tapcell.tcl` (`tapcell -distance 14`, rules `pdn.tap_distance`) places its
taps before any cell, in a checkerboard: with d = 14 um snapped down to whole sites (hd272
30 sites, hs333 29), a tap every 2 d in each row, the next row's taps offset by d; a tap is
one site wide.  A cell can only go where no tap is, so a cell one row high may be at most
**2 d - 1 sites** wide (hd272 59, hs333 57) and a double-height cell, which meets the taps of
both its rows, at most **d - 1 sites** (hd272 29, hs333 28).  Measured on ORFS's floorplan
of the hd272 block: taps at x = 18.86 and 46.46 um in one row, 32.66 um in the next
(13.8 um = 30 sites apart).  Checked by `whr.railcheck` (`python -m whr.railcheck <t>`) on
every cell of the sign-off GDS; cells wider than the gap are listed in UNMET.md and left out
of the blocks (`block/netlist.py` reads the gap from the committed LEFs).

## 3. User commands

The commands a user types, from the repository root, each as typed here:

```sh
make lib TEMPLATE=hs333; make block; make corners
whr compact hs333/whr__hdlat_1 --keep tests/cases/hdlat_pairs.yaml
```

| command | what it does |
|---|---|
| `make lib TEMPLATE=hs333` | builds every cell on the template, signs it off, writes `lib/hs333/` (LEF, derived CDL) |
| `make block` | both blocks of our cells (the parity store, the configuration register) through the platform's own ORFS flow on each template (2.; `block/README.md`) |
| `make corners` | the Liberty of every template at every corner the characteriser has (`whr.corners`: tt_025C_1v80, ss_100C_1v60, `make char-<t>`); the other corners the project targets are not built (UNMET.md), and after building the two `make corners` says so in one line and exits 2 |
| `whr compact <t>/<cell> --keep tests/cases/<kind>_pairs.yaml` | x-compaction keeping the sensitive pairs of the cell's pairs file apart (`whr.compact`; kind = the cell's name without `whr__` and its drive suffix: `dice`, `dlat`, `dmr`, `tmr`, `hdlat`; `whr sens` writes these files, `whr audit` and the reports read them, `whr.audit.pairs_path`) |

Checked by `tests/test_commands.py`: every command of the block above is run as typed
(a `make` target, each a full build, as `make -n` with the same arguments: the rule exists
and resolves), or, where it does not work, UNMET.md names it as not built; a command that
does neither fails.  A command whose rule says it is not all built (names UNMET.md) must be
named in UNMET.md too.
