# whr__dice_1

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
| GATE | input | signal | li1 |
| Q | output | signal | li1 |

## Area

8.64 um x 6.66 um = **57.5424 um2** (18 sites).
Kit `sky130_fd_sc_hs__dlxtp_1`: 7.68 um wide, 25.5744 um2 (ours / kit = 2.250).

## Transistors

Built model: 16 device(s), 16 finger(s); hand CDL: 16 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| N1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P3 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MND | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPD | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P4 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| N3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P1 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MNQ | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPQ | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| N4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P2 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__dice_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XP1 | n1 | n4 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP2 | n2 | n1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP3 | n3 | n2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP4 | n4 | n3 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XN1 | n1 | n2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN2 | n2 | n3 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN3 | n3 | n4 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN4 | n4 | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMND | DB | D | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPD | DB | D | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT1 | n1 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT2 | n2 | GATE | DB | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT3 | n3 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT4 | n4 | GATE | DB | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMNQ | Q | n2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPQ | Q | n2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__dice_1: DICE latch (Calin, Nicolaidis, Velazco 1996), D, GATE -> Q.  16 transistors,
> double height (two rows sharing VPWR).
>
> Storage nodes n1..n4; device names as in the paper's Table I: Pi pulls ni up with gate
> n(i-1), Ni pulls ni down with gate n(i+1) (indices mod 4).  While GATE=1 four nfet
> access devices (MT1..MT4, as in Calin's cell) write n1 = n3 = D and n2 = n4 = DB (= !D):
> each node pair is driven low from one side, which a DICE accepts because its two
> pull-ups are then cut by the other pair; Q = !n2 (= D).
> Hold state 0101 (n1..n4) leaves P1, P3, N2, N4 off; 1010 leaves P2, P4, N1, N3 off.
>
> Placement, and why: a shared gate net forces N1/P3 (gate n2), N2/P4 (n3), N3/P1 (n4)
> and N4/P2 (n1) into one column each.  Every pair of these four columns holds a
> sensitive pair of Table I (A-B: P3,N2 / N1,P4; A-C: N1,N3 / P3,P1; A-D: N1,P2 / P3,N4;
> B-C: N2,P1 / P4,N3; B-D: N2,N4 / P4,P2; C-D: N3,P2 / P1,N4), so the four columns sit at
> the four corners of the cell: A and B at the two ends of row 0, C and D at the two ends
> of row 1, with the write gates and inverters between them.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt), L 0.15.

## Layout

![whr__dice_1](whr__dice_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D->Q | whr | 0.3524 | 0.2374 | 0.1055 | 0.0691 | 63.433 |
| D->Q | kit dlxtp_1 | 0.2387 | 0.1953 | 0.0466 | 0.0309 | 40.073 |
| GATE->Q | whr | 0.3234 | 0.2175 | 0.1055 | 0.0691 | 56.152 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
