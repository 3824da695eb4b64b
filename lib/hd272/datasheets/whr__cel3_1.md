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

6.90 um x 2.72 um = **18.7680 um2** (15 sites).

## Transistors

Built model: 18 device(s), 18 finger(s); hand CDL: 18 transistor(s).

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
| MNO | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MNI | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPO | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |
| MPI | pmos | sky130_fd_pr__pfet_01v8_hvt | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__cel3_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XN7 | s1 | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN8 | s2 | B | s1 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN9 | x | C | s2 | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XNQ | x | qi | z | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN7b | z | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN8b | z | B | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XN9b | z | C | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XP7 | w | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP8 | w | B | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP9 | w | C | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XPQ | x | qi | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP7b | t1 | A | w | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP8b | t2 | B | t1 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XP9b | x | C | t2 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNI | qi | x | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPI | qi | x | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNO | Q | qi | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPO | Q | qi | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__cel3_1: inverting 3-input Muller C-element, Q = 1 for A=B=C=0, Q = 0 for
> A=B=C=1, Q keeps its value for any other input.  18 transistors, 15 sites on hd272.
>
> State is held by feedback, not by a weak keeper: a fully static C-element stage
> x = !(A&B&C | qi&(A|B|C)) with qi = !x from an inverter (no ratioed fight on a write),
> and an output inverter Q = !qi, so Q = x: the function is the inverting C-element.  The
> paper's three-input stack is N9-N8-N7 (gates C, B, A; N9 next to x) and P9-P8-P7; the
> feedback half is NQ (gate qi) over N7b/N8b/N9b in parallel, and PQ in parallel with the
> P7b-P8b-P9b stack.
>
> Why the output inverter (the standard cells' way of giving a state-holding cell its
> drive, as the kit's latches and flops do): Q used to be the stage node itself, and its
> rising edge came through four pfets in series (P7|P8|P9, then P7b-P8b-P9b, all
> pfet_01v8_hvt 0.63): at ss_100C_1v60 on hd272, 0.65 ns with no load and 1.38 ns at
> 12 fF (0.05 ns input), past the blocks' 0.75 ns max_transition (block/timing.yaml) into
> one whr__buf_2 with the maximum RC.  Folding that pull-up instead (two fingers for each
> of its seven pfets: the two-level band takes pfets up to 0.635 um a finger) would add
> seven gate columns, half again the cell's width, and its edge would still grow with the
> load at the rate of a four-deep pfet path.  The output inverter costs two transistors
> and one site; the stage and the loop inverter now drive only each other's gates, Q's
> edge is that of one 0.42/0.63 pair (as whr__maj3_1's output), and an edge or a strike
> on the output net cannot write the stored state.  Measured (Liberty, ss, hd272, worst
> input): rise transition 0.07 ns with no load and 0.35 ns at 12 fF; the delay with no
> load is longer, two inverters more (rise 0.69 -> 0.89 ns, fall 0.30 -> 0.54 ns), and
> shorter from about 5 fF on (rise at 12 fF 1.45 -> 1.11 ns).
>
> Placement: three islands, the stacks, the feedback half (gate order qi, A, B, C in both
> rows) and the two inverters sharing the rail column (Q, qi; the loop inverter's output
> qi at the cell's right edge).
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__cel3_1](whr__cel3_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->Q | whr | 0.6219 | 0.3459 | 0.1251 | 0.0652 | 25.048 |
| B->Q | whr | 0.6175 | 0.3399 | 0.1251 | 0.0653 | 24.734 |
| C->Q | whr | 0.5894 | 0.3381 | 0.1251 | 0.0652 | 24.257 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
