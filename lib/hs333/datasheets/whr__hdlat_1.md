# whr__hdlat_1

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

13.44 um x 6.66 um = **89.5104 um2** (28 sites).
Kit `sky130_fd_sc_hs__dlxtp_1`: 7.68 um wide, 25.5744 um2 (ours / kit = 3.500).

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hs333 --pairs`.
Smallest distance of a sensitive pair of `tests/cases/hdlat_pairs.yaml` (the strike sweep's pairs and triples): 0.000 um (MT1, MT3); 4 pair(s) share a drain node (one diffusion, 0 apart); the closest pair on separate diffusions is N9, NQ, 0.670 um.

| target | pair | distance (um) | at least (um) | |
|---|---|---|---|---|
| paper pairs (Fig. 3) | N5, N9 | 9.770 | 7.500 (half diagonal) | ok |
| paper pairs (Fig. 3) | N9, P6 | 9.014 | 7.500 (half diagonal) | ok |
| paper pairs (Fig. 3) | P9b, P5 | 9.770 | 7.500 (half diagonal) | ok |
| paper pairs (Fig. 3) | P9b, N6 | 9.014 | 7.500 (half diagonal) | ok |
| DICE Table I | P1, P3 | 4.010 | 3.000 (fixed) | ok |
| DICE Table I | N2, N4 | 3.510 | 3.000 (fixed) | ok |
| DICE Table I | P1, N2 | 3.547 | 3.000 (fixed) | ok |
| DICE Table I | P1, N4 | 7.104 | 3.000 (fixed) | ok |
| DICE Table I | P3, N2 | 7.589 | 3.000 (fixed) | ok |
| DICE Table I | P3, N4 | 11.335 | 3.000 (fixed) | ok |
| DICE Table I | P2, P4 | 3.510 | 3.000 (fixed) | ok |
| DICE Table I | N1, N3 | 4.010 | 3.000 (fixed) | ok |
| DICE Table I | P2, N1 | 11.335 | 3.000 (fixed) | ok |
| DICE Table I | P2, N3 | 7.104 | 3.000 (fixed) | ok |
| DICE Table I | P4, N1 | 7.589 | 3.000 (fixed) | ok |
| DICE Table I | P4, N3 | 3.547 | 3.000 (fixed) | ok |

The picture marks the pairs of the target paper pairs (Fig. 3) (orange).

## Transistors

Built model: 40 device(s), 40 finger(s); hand CDL: 40 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| N5 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N6 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P5 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| P6 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT6N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT5N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT6P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT5P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MNC | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPC | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MNI | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N9b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N8b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N7b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| NQ | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPI | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| P9 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| P8 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| P7 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| PQ | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| N9 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N8 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N7 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P9b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| P8b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| P7b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| N1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P3 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N3 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P1 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MND | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPD | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| N2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P4 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT2 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N4 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P2 | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__hdlat_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMNC | GN | GATE | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPC | GN | GATE | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMND | DB | D | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPD | DB | D | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT5N | n5 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT5P | n5 | GN | D | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XN5 | n6 | n5 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XP5 | n6 | n5 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XN6 | f6 | n6 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XP6 | f6 | n6 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT6N | n5 | GN | f6 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT6P | n5 | GATE | f6 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP1 | n1 | n4 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP2 | n2 | n1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP3 | n3 | n2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP4 | n4 | n3 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XN1 | n1 | n2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN2 | n2 | n3 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN3 | n3 | n4 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN4 | n4 | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT1 | n1 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT2 | n2 | GATE | DB | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT3 | n3 | GATE | D | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT4 | n4 | GATE | DB | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN7 | s1 | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN8 | s2 | n3 | s1 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN9 | qn | n5 | s2 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNQ | qn | Q | z | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN7b | z | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN8b | z | n3 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN9b | z | n5 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XP7 | w | n1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP8 | w | n3 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP9 | w | n5 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPQ | qn | Q | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP7b | t1 | n1 | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP8b | t2 | n3 | t1 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP9b | qn | n5 | t2 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNI | Q | qn | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPI | Q | qn | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__hdlat_1: the hardened latch of Xu Hui and Zeng Yun (a normal D latch and a DICE
> latch voted by a 3-input Muller C-element), D, GATE -> Q.  40 transistors, double height.
>
> Device numbering (the paper's Fig. 2 is not in our copy; this defines it so that its
> Tables IV and V can be stated):
>   P1..P4, N1..N4  DICE core on n1..n4 (Pi: gate n(i-1), Ni: gate n(i+1)), written through
>                   nfet access devices MT1..MT4 (n1 = n3 = D, n2 = n4 = DB = !D from MND/MPD;
>                   its own inverter keeps the D latch and the DICE apart)
>   P5/N5           D-latch inverter n5 -> n6;  P6/N6  D-latch loop inverter n6 -> f6,
>                   passed back to n5 by a transmission gate while GATE = 0
>   P7/N7, P8/N8, P9/N9   C-element stack devices driven by n1, n3, n5 (P9/N9 next to the
>                   output node qn); P7b..P9b, N7b..N9b, PQ, NQ the C-element feedback half
>   MNI/MPI         Q = !qn, the output (= D) and the C-element's feedback node
> Hold state n1..n6 = 010101 (D = 0) leaves P1, P3, N2, N4, N5, P6 and N9 off, as in the paper.
>
> Placement, and why: the paper's point is the layout: its four sensitive pairs
> (N9,N5), (N9,P6), (P9,P5), (P9,N6) (our P9b: the C-element stack pfet on n5) join the
> C-element's n5 stack to the D latch's loop, and Fig. 3 puts them "as far apart as
> possible".  So the D latch fills the left of row 0 with its loop inverters (N5/P5, N6/P6)
> at the left edge, and the C-element the right of row 0 with its n5 stack (N9, P9b) at the
> right: the four pairs are more than half the cell's diagonal apart (whr audit --pairs).
> The DICE fills row 1.  Its columns A (N1/P3), B (N2/P4), C (N3/P1), D (N4/P2) each hold a
> Table I pair with each other one (see whr__dice_1), so they sit seven or more columns
> apart, A C B D from the left, each pair of write gates between two columns whose nodes it
> writes (MT1/MT3 between A and C, MT2/MT4 between B and D), the D inverter between C and
> B.  A and C, and B and D, hold pairs of one kind (N1,N3 and P1,P3; N2,N4 and P2,P4),
> whose drains must be eight columns apart: A starts at the row's first column and D is
> mirrored, its drains toward the cell edge (every Table I pair 3.157 um or more apart on
> hd272).  That order is chosen for the shared VPWR rail, which the rows cross without metal
> (SPEC.md 2.1: no met2 where the platform's via stacks land):
>   * n3 and n1 on poly: the C-element's feedback gate N8b/P8 (n3) stands over column B and
>     its stack gate N7/P7b (n1) over column D, seven columns on, so each DICE gate's poly
>     runs on under the rail into the C-element (chains.rail_joins);
>   * GATE on poly: the D latch's first transmission-gate pfet MT6P stands over the write
>     gate MT1, whose column has no pfet: one poly line from MT1 to MT6P;
>   * D on li1, in a free column between the D latch's loop and its transmission gates (the
>     one crossing the router draws); the VGND rails meet on li1 at the left edge.
> Only the D latch's n5 joins two modules of one row (on met2, inside the band).  Each
> module starts on the column parity it routes on (ALIGN); A leaves two columns after it
> and the D latch one after its loop (the D crossing) and two after its clock inverter, so
> that the poly lines stand in line.  28 sites (12.88 um), within the platform's tap gap
> two rows high on both templates (SPEC.md 2.2).  The placement before this one crossed the
> rail on met2 (29 sites); the one before that is tests/cases/hardness/whr__hdlat_1_rowpaired.py.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__hdlat_1](whr__hdlat_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D->Q | whr | 0.6505 | 0.5977 | 0.1379 | 0.1203 | 102.005 |
| D->Q | kit dlxtp_1 | 0.2387 | 0.1953 | 0.0466 | 0.0309 | 40.073 |
| GATE->Q | whr | 0.6265 | 0.5934 | 0.1379 | 0.1203 | 94.574 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
