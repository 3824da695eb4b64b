# whr__clkbuf_4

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

4.14 um x 2.72 um = **11.2608 um2** (9 sites).
Kit `sky130_fd_sc_hd__clkbuf_4`: 2.76 um wide, 7.5072 um2 (ours / kit = 1.500).

## Transistors

Built model: 4 device(s), 10 finger(s); hand CDL: 4 transistor(s); kit clkbuf_4: 10.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0 | nmos | sky130_fd_pr__nfet_01v8 | 0.650 | 0.150 | 1 | 0.650 |
| MP0 | pmos | sky130_fd_pr__pfet_01v8_hvt | 1.000 | 0.150 | 1 | 1.000 |
| MN1 | nmos | sky130_fd_pr__nfet_01v8 | 0.650 | 0.150 | 4 | 2.600 |
| MP1 | pmos | sky130_fd_pr__pfet_01v8_hvt | 1.000 | 0.150 | 4 | 4.000 |

Hand schematic (`cells/whr__clkbuf_4.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | n1 | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP0 | n1 | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 |
| XMN1 | X | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP1 | X | n1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 |

## Sizing choice

> whr__clkbuf_4: clock buffer, X = A, 4x drive.  9 sites.
>
> Stage 1 (nfet 0.65, pfet 1.00, one finger) on columns 1-2 drives n1; stage 2 is four
> fingers of (0.65, 1.00) on columns 4-8.  Equal-strength fingers in both stages keep
> rise and fall close, which is what a clock tree wants.  n1 crosses the band on column 2
> and reaches its contact on column 4 by a li1 jumper; the four stage-2 gates share a poly
> bar; the two X columns (5, 7) are joined by a li1 jumper over the VGND column 6.

## Layout

![whr__clkbuf_4](whr__clkbuf_4.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->X | whr | 0.1033 | 0.1469 | 0.0360 | 0.0332 | 25.859 |
| A->X | kit clkbuf_4 | 0.1212 | 0.1338 | 0.0351 | 0.0304 | 21.977 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
