# whr__dlat_1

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

6.44 um x 2.72 um = **17.5168 um2** (14 sites).
Kit `sky130_fd_sc_hd__dlxtp_1`: 5.52 um wide, 15.0144 um2 (ours / kit = 1.167).

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hd272 --pairs`.
Smallest distance of a sensitive pair of `tests/cases/dlat_pairs.yaml` (the strike sweep's pairs and triples): 0.000 um (MN1, MN5); 2 pair(s) share a drain node (one diffusion, 0 apart); the closest pair on separate diffusions is MN3, MN4, 0.610 um.

The picture marks the closest devices of two copies (orange).

## Transistors

Built model: 12 device(s), 12 finger(s); hand CDL: 12 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP0 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN5 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP1 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP5 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP4 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP3 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP2 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__dlat_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | GN | GATE | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0 | GN | GATE | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1 | m | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1 | m | GN | D | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN2 | mb | m | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2 | mb | m | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN3 | Q | mb | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3 | Q | mb | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN4 | fb | mb | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP4 | fb | mb | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN5 | m | GN | fb | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP5 | m | GATE | fb | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__dlat_1: positive-transparent D latch (D, GATE -> Q), the baseline.  12 transistors.
>
> Circuit: GN = !GATE; TG1 (on while GATE=1) passes D to m; m -> MN2/MP2 -> mb;
> Q = !mb (MN3/MP3, so Q follows D); the hold loop mb -> MN4/MP4 -> fb -> TG2 (on while
> GATE=0) -> m.  Like sky130_fd_sc_hd__dlxtp_1 in function (the kit adds input and clock
> buffers: 18 transistors).  Sizes: nfets 0.42, pfets 0.63; the loop inverter is the same
> size because TG2 opens when TG1 closes (no fight).
> Placement: clock inverter | TG1 and TG2 sharing m, each a split gate column (nfet and
> pfet gates on GATE/GN; the second contact of each sits in the island gap) | loop and
> output inverters sharing the rail | mb inverter.

## Layout

![whr__dlat_1](whr__dlat_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D->Q | whr | 0.2230 | 0.1998 | 0.1336 | 0.0689 | 16.207 |
| D->Q | kit dlxtp_1 | 0.3371 | 0.2346 | 0.0616 | 0.0364 | 20.284 |
| GATE->Q | whr | 0.2558 | 0.2058 | 0.1336 | 0.0688 | 14.802 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
