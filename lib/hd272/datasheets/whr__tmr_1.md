# whr__tmr_1

Template **hd272**, kind **latch**, LEF class `CORE`.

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

12.88 um x 5.44 um = **70.0672 um2** (28 sites).
Kit `sky130_fd_sc_hd__dlxtp_1`: 5.52 um wide, 15.0144 um2 (ours / kit = 4.667).

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hd272 --pairs`.
Smallest distance of a sensitive pair of `tests/cases/tmr_pairs.yaml` (the strike sweep's pairs and triples): 0.000 um (MF1N, MT1N); 6 pair(s) share a drain node (one diffusion, 0 apart); the closest pair on separate diffusions is MF1P, MF3P, 0.470 um.

Redundant copies: the closest two sensitive devices of different copies are MF1P and MF3P, 0.470 um apart (27 sensitive devices).

The picture marks the closest devices of two copies (orange).

## Transistors

Built model: 44 device(s), 44 finger(s); hand CDL: 44 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MC1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC1P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MT1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT1P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MF1P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN1b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP1b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP1a | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MC2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC2P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MT2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT2P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MF2P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN2b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN2a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP2b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP2a | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MC3N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC3P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MT3N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF3N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT3P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MF3P | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN3b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN3a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP3b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP3a | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MNO1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MNO2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPO1 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MPO2 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MV4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MV3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MV5 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MV2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MV1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MW4 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MW3 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MW5 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MW2 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MW1 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__tmr_1.cdl`):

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
| XMC3N | GN3 | GATE | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC3P | GN3 | GATE | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT3N | m3 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT3P | m3 | GN3 | D | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN3a | mb3 | m3 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3a | mb3 | m3 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN3b | fb3 | mb3 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3b | fb3 | mb3 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF3N | m3 | GN3 | fb3 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF3P | m3 | GATE | fb3 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMV1 | na | mb1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMV2 | out | mb2 | na | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMV3 | nb | mb1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMV4 | nb | mb2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMV5 | out | mb3 | nb | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMW1 | pa | mb1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMW2 | out | mb2 | pa | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMW3 | pb | mb1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMW4 | pb | mb2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMW5 | out | mb3 | pb | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNO1 | ob | out | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPO1 | ob | out | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNO2 | Q | ob | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPO2 | Q | ob | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__tmr_1: triple-modular-redundant latch, D, GATE -> Q.  44 transistors, double height.
>
> Three D latches (each: its own clock inverter, input transmission gate, m -> mb and
> mb -> fb inverters, loop transmission gate) hold m1, m2, m3; a majority voter (the mirror
> carry gate on mb1..mb3, out = !maj(mb) = maj(m), and an output inverter pair) gives
> Q = maj(m1, m2, m3).  One latch upset is outvoted; two (a sensitive pair) are not.  Each
> latch has its own clock inverter: a shared GN node would be one strike that opens all
> three latches at once.
> Placement, and why: the cell is routed as four modules (group L1, L2, L3, V: each
> latch's wires stay inside its own columns; only D, GATE and mb1..mb3 join modules).
> Latches 1 and 2 fill row 0 left to right, latch 3 the left of row 1 and the voter its
> right, so that the rows cross their shared VPWR rail without metal (SPEC.md 2.1: no met2
> where the platform's via stacks land):
>   * GATE on poly: latch 3 lies column for column under latch 1, so the gates of their
>     clock inverters and of their loop transmission gates' pfets stand in line across the
>     rail and their poly runs on under it (chains.rail_joins);
>   * D on li1: the two latches' input transmission gates put their D strips in one column,
>     carried on under the rail (the VPWR li1 rail is cut around it);
>   * mb2 on poly: the voter's pull-up stack is written mirrored (MW4, MW3, MW5, MW2, MW1,
>     the same circuit) so that MW2's gate stands under latch 2's mb2 inverter;
>   * mb1 on li1 in the free columns between the modules (whr.autoroute), the only
>     crossing the router draws; mb3 stays in row 1.
> Two empty columns after each module (GAP) leave the router room for the joins.  A pair
> across latches 1 and 2 is at least a module gap apart, but latch 3 sits under latch 1
> and the pfets of the two rows face each other across the rail (whr audit --pairs gives
> the closest devices of two copies); raising that costs area.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__tmr_1](whr__tmr_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D->Q | whr | 0.3776 | 0.3505 | 0.1188 | 0.0565 | 64.091 |
| D->Q | kit dlxtp_1 | 0.3371 | 0.2346 | 0.0616 | 0.0364 | 20.284 |
| GATE->Q | whr | 0.4122 | 0.3577 | 0.1188 | 0.0566 | 59.502 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
