# whr__cel3_1

Template **hd272**, kind **celem**, LEF class `CORE`.

## Function

- `Q = C(!A,!B,!C)` (C-element; in the Liberty a statetable on `IQ`: set when every input agrees, held otherwise; `Q` = state_function `IQ`)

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
| Q | output | signal | li1 |

## Area

6.44 um x 2.72 um = **17.5168 um2** (14 sites).

## Transistors

Built model: 16 device(s), 16 finger(s); hand CDL: 16 transistor(s).

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| N7 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N8 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N9 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| P7b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| P8b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| P9b | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| NQ | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N7b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N8b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| N9b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| PQ | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| P7 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| P8 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| P9 | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MNI | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPI | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__cel3_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XN7 | s1 | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN8 | s2 | B | s1 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN9 | Q | C | s2 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNQ | Q | qi | z | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN7b | z | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN8b | z | B | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN9b | z | C | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XP7 | w | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP8 | w | B | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP9 | w | C | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPQ | Q | qi | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP7b | t1 | A | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP8b | t2 | B | t1 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP9b | Q | C | t2 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNI | qi | Q | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPI | qi | Q | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__cel3_1: inverting 3-input Muller C-element, Q = 1 for A=B=C=0, Q = 0 for
> A=B=C=1, Q keeps its value for any other input.  16 transistors.
>
> State is held by feedback, not by a weak keeper: Q = !(A&B&C | qi&(A|B|C)) with
> qi = !Q from an inverter, a fully static gate (no ratioed fight on a write).  The
> paper's three-input stack is N9-N8-N7 (gates C, B, A; N9 next to Q) and P9-P8-P7; the
> feedback half is NQ (gate qi) over N7b/N8b/N9b in parallel, and PQ in parallel with
> the P7b-P8b-P9b stack.  One Euler-path island: the nfet and pfet rows carry the gate
> order A, B, C, qi, A, B, C, Q in both rows; three '=' spacers (an extra contact column
> of Q, z/w and the rail) give the router room to leave the island.
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__cel3_1](whr__cel3_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->Q | whr | 0.6693 | 0.2252 | 0.5902 | 0.2312 | 21.343 |
| B->Q | whr | 0.6554 | 0.2163 | 0.5928 | 0.2347 | 20.843 |
| C->Q | whr | 0.6574 | 0.2231 | 0.5901 | 0.2311 | 21.067 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
