# whr__dice_1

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

9.20 um x 5.44 um = **50.0480 um2** (20 sites).
Kit `sky130_fd_sc_hd__dlxtp_1`: 5.52 um wide, 15.0144 um2 (ours / kit = 3.333).

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hd272 --pairs`.
Smallest distance of a sensitive pair of `tests/cases/dice_pairs.yaml` (the strike sweep's pairs and triples): 0.000 um (MT1, MT3); 2 pair(s) share a drain node (one diffusion, 0 apart); the closest pair on separate diffusions is MPD, P4, 0.778 um.

| target | pair | distance (um) | at least (um) | |
|---|---|---|---|---|
| DICE Table I | P1, P3 | 4.300 | 3.000 (fixed) | ok |
| DICE Table I | N2, N4 | 4.750 | 3.000 (fixed) | ok |
| DICE Table I | P1, N2 | 3.048 | 3.000 (fixed) | ok |
| DICE Table I | P1, N4 | 3.360 | 3.000 (fixed) | ok |
| DICE Table I | P3, N2 | 3.048 | 3.000 (fixed) | ok |
| DICE Table I | P3, N4 | 7.416 | 3.000 (fixed) | ok |
| DICE Table I | P2, P4 | 4.750 | 3.000 (fixed) | ok |
| DICE Table I | N1, N3 | 4.300 | 3.000 (fixed) | ok |
| DICE Table I | P2, N1 | 7.416 | 3.000 (fixed) | ok |
| DICE Table I | P2, N3 | 3.360 | 3.000 (fixed) | ok |
| DICE Table I | P4, N1 | 3.048 | 3.000 (fixed) | ok |
| DICE Table I | P4, N3 | 3.048 | 3.000 (fixed) | ok |

The picture marks the pairs of the target DICE Table I (orange).

## Transistors

Built model: 16 device(s), 16 finger(s); hand CDL: 16 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| N1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P3 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MT1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MND | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPD | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| N3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P1 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MT2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P4 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MNQ | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPQ | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| N4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P2 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |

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
> Placement, and why: a shared gate net forces N1/P3 (gate n2), N2/P4 (n3), N3/P1 (n4) and
> N4/P2 (n1) into one column each (A, B, C, D), and every two of these columns hold a
> sensitive pair of Table I, so each must sit 3.0 um (drain to drain) from the three others.
> Two columns stacked across the shared VPWR rail are only 0.47 um apart (their pfets face
> each other), so no two sit above one another: the four columns alternate between the rows
> along the cell, A (row 0), B (row 1), C (row 0), D (row 1), which puts a row-0 and a row-1
> column 3.05 um or more apart (2.0 um across, the rest along the cell), and two columns of
> one row (A, C and B, D: pairs of one kind, N1,N3 and P2,P4) four or more um apart.  D's
> diffusion is mirrored so that its drains face the cell edge.  The write gates, the D
> inverter and the output fill the columns between.
> The rows cross their shared VPWR rail on li1 only (SPEC.md 2.1: no met2 where the
> platform's via stacks land): n1..n4, DB and GATE each need a column free of pfets in both
> rows, so the output island leaves four empty columns before column D (the crossings at the
> right), and the VGND rails are joined by an li1 strap in the first column: 20 sites.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt), L 0.15.

## Layout

![whr__dice_1](whr__dice_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D->Q | whr | 0.3696 | 0.2640 | 0.1306 | 0.0743 | 58.021 |
| D->Q | kit dlxtp_1 | 0.3371 | 0.2346 | 0.0616 | 0.0364 | 20.284 |
| GATE->Q | whr | 0.3299 | 0.2288 | 0.1306 | 0.0743 | 47.441 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
