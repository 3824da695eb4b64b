# whr__maj3_1

Template **hs333**, kind **comb**, LEF class `CORE`.

## Function

- `X = (A&B) | (B&C) | (A&C)` (Liberty syntax)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |
| A | input | signal | li1 |
| B | input | signal | li1 |
| C | input | signal | li1 |
| X | output | signal | li1 |

## Area

4.32 um x 3.33 um = **14.3856 um2** (9 sites).
Kit `sky130_fd_sc_hs__maj3_1`: 3.84 um wide, 12.7872 um2 (ours / kit = 1.125).

## Transistors

Built model: 12 device(s), 12 finger(s); hand CDL: 12 transistor(s); kit maj3_1: 14.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN6 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN5 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP6 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP4 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP3 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP1 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP2 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP5 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__maj3_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN1 | na | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN2 | out | B | na | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN3 | nb | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN4 | nb | B | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN5 | out | C | nb | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1 | pa | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP2 | out | B | pa | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP3 | pb | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP4 | pb | B | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP5 | out | C | pb | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN6 | X | out | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP6 | X | out | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__maj3_1: X = majority(A, B, C).  12 transistors, 9 sites, two-level band.
>
> Circuit: the mirror carry gate out = !(A&B | C&(A|B)) (10 transistors) and an output
> inverter X = !out.  One diffusion row each for N and P, found as an Euler path, so the
> inverter shares the rail column with the carry gate and the gate order out, B, A, A, B, C
> is the same in both rows; na/pa are uncontacted series nodes.
> Pin access: C has one gate, so its pin is a lone li1 poly-contact pad with no met1 of its
> own; a block router must find room over it for an mcon and its met1 pad, and over A and B
> room for a via to met2 (or a met1 way out).  C is the last gate, at the cell's right edge,
> and its S/D node nb/pb runs on over one empty column (`nb = nb`: a little more diffusion
> on that internal node, no device).  A geometric check of the built cells (an approximation
> of the detailed router's pin access) found every single-island Euler order without such a
> spacer leaving one of these pins unreachable on hd272 or on hs333 (the old order out, A, B,
> C, A, B: C under A's met1 strap on hd272, where block routing stopped at DRT-0073); this
> order gives each pin a legal mcon / via1 on both templates and signs off, one site wider
> (hd272 4.14 um, hs333 4.32 um).  block/flow.py checks the li1-only pins before ORFS runs.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt); 1x drive.

## Layout

![whr__maj3_1](whr__maj3_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->X | whr | 0.1866 | 0.2466 | 0.1016 | 0.0757 | 13.973 |
| A->X | kit maj3_1 | 0.1174 | 0.1807 | 0.0513 | 0.0452 | 23.584 |
| B->X | whr | 0.1850 | 0.2425 | 0.1033 | 0.0824 | 13.323 |
| C->X | whr | 0.1722 | 0.2170 | 0.1036 | 0.0834 | 11.597 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
