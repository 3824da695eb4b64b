# whr__buf_2

Template **hd272**, kind **comb**, LEF class `CORE`.

## Function

- `X = A` (Liberty syntax)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |
| A | input | signal | li1 |
| X | output | signal | li1 |

## Area

3.22 um x 2.72 um = **8.7584 um2** (7 sites).
Kit `sky130_fd_sc_hd__buf_2`: 1.84 um wide, 5.0048 um2 (ours / kit = 1.750).

## Transistors

Built model: 4 device(s), 6 finger(s); hand CDL: 4 transistor(s); kit buf_2: 6.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP0 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.640 | 0.150 | 1 | 0.640 |
| MN1 | nmos | sky130_fd_pr__nfet_01v8 | 0.650 | 0.150 | 2 | 1.300 |
| MP1 | pmos | sky130_fd_pr__pfet_01v8_hvt | 1.000 | 0.150 | 2 | 2.000 |

Hand schematic (`cells/whr__buf_2.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | n1 | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0 | n1 | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 |
| XMN1 | X | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP1 | X | n1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 |

## Sizing choice

> whr__buf_2: buffer, X = A, 2x drive.  7 sites.
>
> Two stages on two diffusion islands (a diffusion break costs two columns: difftap.3):
> stage 1 (nfet 0.42, pfet 0.64) on columns 1-2 drives n1; stage 2 is two fingers of
> (0.65, 1.00) on columns 4-6 with the sources outside and X in the middle.  A is
> contacted on the quiet source column 1; n1 crosses the band on column 2, runs on a li1
> jumper to its contact on column 4 and reaches the second finger through a poly bar.

## Layout

![whr__buf_2](whr__buf_2.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->X | whr | 0.1058 | 0.1378 | 0.0467 | 0.0344 | 13.735 |
| A->X | kit buf_2 | 0.1013 | 0.1230 | 0.0374 | 0.0294 | 13.233 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
