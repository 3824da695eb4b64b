# whr__dmr_1

Template **hs333**, kind **latch**, LEF class `CORE`.

## Function

- `Q = IQ` (Liberty syntax)
- latch: `IQ` follows `D` while `GATE` is true, holds otherwise

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |
| D | input | signal | li1 |
| GATE | input | clock | li1 |
| Q | output | signal | li1 |

## Area

12.48 um x 6.66 um = **83.1168 um2** (26 sites).
Kit `sky130_fd_sc_hs__dlxtp_1`: 7.68 um wide, 25.5744 um2 (ours / kit = 3.250).

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hs333 --pairs`.
Smallest distance of a sensitive pair of `tests/cases/dmr_pairs.yaml` (the strike sweep's pairs and triples): 0.000 um (MF1N, MT1N); 4 pair(s) share a drain node (one diffusion, 0 apart); the closest pair on separate diffusions is MP1a, PQ, 0.500 um.

Redundant copies: the closest two sensitive devices of different copies are MC2N and MN1a, 1.150 um apart (18 sensitive devices).

The picture marks the closest devices of two copies (orange).

## Transistors

Built model: 32 device(s), 32 finger(s); hand CDL: 32 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MC1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC1P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT1P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MF1P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN1b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP1b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP1a | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MC2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC2P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT2P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MF2P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN2b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN2a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP2b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP2a | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| NB | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| NA | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| PB2 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| PA2 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| NB2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| NA2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| NQ | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| PB | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| PA | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| PQ | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MNI | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPI | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__dmr_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMC1N | GN1 | GATE | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC1P | GN1 | GATE | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT1N | m1 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT1P | m1 | GN1 | D | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1a | mb1 | m1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1a | mb1 | m1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1b | fb1 | mb1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1b | fb1 | mb1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF1N | m1 | GN1 | fb1 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF1P | m1 | GATE | fb1 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMC2N | GN2 | GATE | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC2P | GN2 | GATE | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT2N | m2 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT2P | m2 | GN2 | D | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN2a | mb2 | m2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2a | mb2 | m2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN2b | fb2 | mb2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2b | fb2 | mb2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF2N | m2 | GN2 | fb2 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF2P | m2 | GATE | fb2 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XNA | s1 | m1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNB | qn | m2 | s1 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNQ | qn | Q | z | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNA2 | z | m1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNB2 | z | m2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XPA | w | m1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPB | w | m2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPQ | qn | Q | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPA2 | t1 | m1 | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPB2 | qn | m2 | t1 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNI | Q | qn | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPI | Q | qn | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__dmr_1: dual-modular-redundant latch, D, GATE -> Q.  32 transistors, double height.
>
> Two D latches (each: its own clock inverter, input transmission gate, m -> mb and
> mb -> fb inverters, loop transmission gate; as in whr__dlat_1 without its output
> inverter) hold m1 and m2; a static 2-input Muller C-element qn = !(m1&m2 | Q&(m1|m2))
> votes them and Q = !qn.  An upset of one latch leaves the C-element holding Q; an upset
> of both (a sensitive pair) flips it.  Each latch has its own clock inverter: a shared GN
> node would be one strike that opens both latches at once.
> Placement, and why: the cell is routed as three modules (group L1, L2, C: each latch's
> wires stay inside its own columns; only D, GATE, m1 and m2 join modules).  Every pair
> with one device in each latch is a candidate sensitive pair, so the two latches fill
> row 0 side by side (a cross-latch pair is at least a latch width apart) and the
> C-element sits in row 1 under them.  The closest devices of the two copies (whr audit
> --pairs) are then latch 2's clock inverter and latch 1's loop inverter, one island gap
> apart (1.09 um on hd272); row 0 has no spare column to widen it, and mirroring a latch only
> puts another island pair at that gap, so it stays at no area cost.
> m1 and m2 cross the shared VPWR rail to the C-element on li1, in columns free of pfets
> in both rows (SPEC.md 2.1: no met2 where the platform's via stacks land); the VGND rails
> are joined by an li1 strap in the first column.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__dmr_1](whr__dmr_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D->Q | whr | 0.3568 | 0.4300 | 0.1323 | 0.1075 | 39.996 |
| D->Q | kit dlxtp_1 | 0.2387 | 0.1953 | 0.0466 | 0.0309 | 40.073 |
| GATE->Q | whr | 0.3930 | 0.4459 | 0.1323 | 0.1075 | 35.954 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
