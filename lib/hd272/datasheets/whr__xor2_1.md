# whr__xor2_1

Template **hd272**, kind **comb**, LEF class `CORE`.

## Function

- `X = (A&!B) | (!A&B)` (Liberty syntax)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |
| A | input | signal | li1 |
| B | input | signal | li1 |
| X | output | signal | li1 |

## Area

4.14 um x 2.72 um = **11.2608 um2** (9 sites).
Kit `sky130_fd_sc_hd__xor2_1`: 3.22 um wide, 8.7584 um2 (ours / kit = 1.286).

## Transistors

Built model: 10 device(s), 10 finger(s); hand CDL: 10 transistor(s); kit xor2_1: 10.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN0b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP0a | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP0b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MN1a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1c | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP1c | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP1a | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MP1b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__xor2_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0a | n1 | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN0b | n1 | B | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0a | p1 | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP0b | n1 | B | p1 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1a | X | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN1b | q | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN1c | X | B | q | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1a | m | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP1b | m | B | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMP1c | X | n1 | m | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__xor2_1: X = A ^ B.  10 transistors, two-level band (auto-routed).
>
> Circuit (the classic 10T xor): n1 = NOR(A, B); X = AOI21(A, B, n1) = !(A&B | n1).
> Island 1 is the NOR (nfets A, B in parallel to VGND, pfets A, B in series from VPWR);
> island 2 the AOI21: nfet chain X-n1-VGND-A-q-B-X and pfet chain X-n1-m-A-VPWR-B-m, the
> same gate order n1, A, B in both rows.  Sizes for 1x drive in the two-level band:
> nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__xor2_1](whr__xor2_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->X | whr | 0.2880 | 0.2298 | 0.3067 | 0.1149 | 10.638 |
| A->X | kit xor2_1 | 0.1735 | 0.1661 | 0.1546 | 0.0553 | 8.445 |
| B->X | whr | 0.2836 | 0.2124 | 0.3067 | 0.1147 | 10.023 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
