# Latches in hd272

<!-- cost: begin (whr.latchtable) -->
## Cost (tt, 25 C, 1.80 V; D->Q transparent, 0.05 ns slew, 5 fF load)

| latch | transistors | area um^2 | rows | D->Q rise / fall ns | energy fJ/transition | leakage nW |
|---|---|---|---|---|---|---|
| whr__dice_1 | 16 | 45.04 | 2 | 0.3416 / 0.2564 | 53.89 | 0.0080 |
| whr__dlat_1 | 12 | 17.52 | 1 | 0.2205 / 0.1984 | 16.08 | 0.0075 |
| kit dlxtp_1 | 18 | 15.01 | 1 | 0.3371 / 0.2346 | 20.28 | 0.0079 |

Ratios to our plain latch (whr__dlat_1), and the paper's Table III (65 nm, 1.0 V) as
ratios to its DICE row (it has no plain-latch row):

| latch | ours: transistors / dlat | area / dlat | D->Q / dlat | paper: transistors / DICE | D->Q / DICE |
|---|---|---|---|---|---|
| whr__dice_1 | 1.33 | 2.57 | 1.55 | 1.00 | 1.00 |
| whr__dlat_1 | 1.00 | 1.00 | 1.00 | - | - |
| (paper only) DMR | - | - | - | 1.20 | 0.95 |
| (paper only) TMR | - | - | - | 1.90 | 0.97 |
| (paper only) double DICE | - | - | - | 1.90 | 1.03 |
| (paper only) proposed (hdlat) | - | - | - | 1.60 | 1.13 |

Missing rows: a latch whose layout does not yet route (see the issue notes) has no
model, no Liberty and no row here.
<!-- cost: end -->

<!-- sens: begin (whr sens) -->
## Sensitivity (whr sens)

`whr sens <cell> --corner tt,ss` on the hand CDL (method in `src/whr/sens.py`): the latch is
written (GATE=1 with D) and held (GATE=0); off transistors (|Vgs| < model vth) whose
non-rail diffusion sits on the other half of VDD from where a strike pulls are the
sensitive ones; a strike is a double-exponential current (tau_r 5 ps, tau_f 50 ps) from
that node (NMOS pulls low, PMOS pulls high) at 1 ns; Q is sampled 2 ns later.  Each node's
critical charge (node crosses VDD/2) is bisected first; then singles, all pairs and all
same-well triples are struck together with 3x the largest critical charge of the state.
tt = 1.80 V 25 C, ss = 1.60 V 100 C, 5 fF on Q.  "Core" counts only the paper's kind of
devices (P<i>/N<i>, our C-element P9b = the paper's P9 on the output node); the paper's
counts are per state (Table I DICE: 6 pairs; Tables IV/V hardened latch: 2 pairs, 5
triples).  Pairs and triples by device are in `tests/cases/<cell>_pairs.yaml`.

| latch | corner | state | sensitive transistors | single upsets | sensitive pairs / tested (distinct node pairs) | core pairs / paper | same-well triples / tested | core triples / paper | Qcrit min..max fC | strike fC |
|---|---|---|---|---|---|---|---|---|---|---|
| whr__dlat_1 | tt | D=0 | 6 | 4 | 14/15 (10) | - / - | 4/4 | - / - | 6.8..20.0 | 60.0 |
| whr__dlat_1 | tt | D=1 | 6 | 4 | 12/15 (8) | - / - | 9/10 | - / - | 5.6..17.2 | 51.8 |
| whr__dlat_1 | ss | D=0 | 6 | 4 | 14/15 (10) | - / - | 4/4 | - / - | 4.7..13.1 | 39.4 |
| whr__dlat_1 | ss | D=1 | 6 | 4 | 12/15 (8) | - / - | 9/10 | - / - | 4.1..10.6 | 31.9 |
| whr__dice_1 | tt | 0101 | 8 | 0 | 15/28 (8) | 4 / 6 | 11/11 | - / - | 5.8..19.8 | 59.2 |
| whr__dice_1 | tt | 1010 | 8 | 0 | 9/28 (4) | 4 / 6 | 9/11 | - / - | 7.4..17.8 | 53.2 |
| whr__dice_1 | ss | 0101 | 8 | 0 | 15/28 (8) | 4 / 6 | 11/11 | - / - | 3.9..13.1 | 39.4 |
| whr__dice_1 | ss | 1010 | 8 | 0 | 9/28 (4) | 4 / 6 | 9/11 | - / - | 5.3..11.1 | 33.4 |
| whr__dmr_1 | tt | D=0 | 12 | 0 | 40/66 (21) | - / - | 42/45 | - / - | 7.2..22.5 | 67.5 |
| whr__dmr_1 | tt | D=1 | 12 | 0 | 40/66 (21) | - / - | 45/60 | - / - | 7.6..20.0 | 60.0 |
| whr__dmr_1 | ss | D=0 | 12 | 0 | 40/66 (21) | - / - | 42/45 | - / - | 5.1..15.1 | 45.4 |
| whr__dmr_1 | ss | D=1 | 12 | 0 | 40/66 (21) | - / - | 45/60 | - / - | 5.5..11.4 | 34.1 |
| whr__tmr_1 | tt | D=0 | 17 | 0 | 48/136 (27) | - / - | 169/230 | - / - | 7.1..20.0 | 60.0 |
| whr__tmr_1 | tt | D=1 | 17 | 0 | 48/136 (27) | - / - | 166/290 | - / - | 5.6..19.2 | 57.8 |
| whr__tmr_1 | ss | D=0 | 17 | 0 | 48/136 (27) | - / - | 169/230 | - / - | 4.9..13.1 | 39.4 |
| whr__tmr_1 | ss | D=1 | 17 | 0 | 48/136 (27) | - / - | 166/290 | - / - | 4.1..12.0 | 36.0 |
| whr__hdlat_1 | tt | 010101 | 14 | 0 | 18/91 (10) | 6 / 2 | 42/76 | 5 / 5 | 6.8..22.5 | 67.5 |
| whr__hdlat_1 | tt | 101010 | 14 | 0 | 12/91 (6) | 2 / 2 | 41/94 | 5 / 5 | 6.5..19.0 | 57.0 |
| whr__hdlat_1 | ss | 010101 | 14 | 0 | 22/91 (11) | 7 / 2 | 46/76 | 5 / 5 | 4.7..15.0 | 45.0 |
| whr__hdlat_1 | ss | 101010 | 14 | 0 | 12/91 (6) | 2 / 2 | 41/94 | 5 / 5 | 4.6..11.0 | 33.0 |

What agrees: no hardened latch (DICE, DMR, TMR, hdlat) is upset by any single strike, while
the plain latch is (4 of 6 sensitive nodes per state).  For whr__hdlat_1 every pair of
Table IV and every triple of Table V is found sensitive at both corners, and in state
101010 the core pairs are exactly the paper's two, (P9b,P5) and (P9b,N6).

Why we count more:
- Every sensitive *node* is reached by all off devices on it, so devices the paper does not
  list add pairs: the write-access nfets (MT*) of the DICE sit on the storage nodes (MT2 on
  n2 behaves as N2), the D latch's transmission gates (MT5P/MT6P on n5) and the C-element's
  feedback devices (NQ with N9 on qn; PQ with P9b) and the output inverter (MPI/MNI on Q:
  our C-element is a static feedback C-element whose keeper half is gated by Q itself
  through PQ/NQ, so a strike on Q, with one input flipped, turns the keeper over).  The "distinct node pairs" column removes these
  duplicates.
- A struck node is driven beyond the rail (n2 of whr__hdlat_1 at ss: -1.08 V for 3x
  Qcrit) until its own drain junction clamps it; an nfet access device with gate at 0 V then conducts from the
  other side.  In the DICE the data inverter's DB node (MND, state 0101) reaches n2/n4
  through MT2/MT4 this way (six pairs with MND); the mirrored PMOS case (MPD pulling DB
  above VDD) does not open an nfet, hence 15 vs 9 pairs in the two states.
- whr__hdlat_1 now writes its DICE from n6 (commit 542d567, instead of a separate DB
  inverter).  This couples the two redundant copies: a strike on N5 (n6 pulled low) leaks
  into n2/n4 through MT2/MT4, and a strike on n2+n4 (ss: -1.08 V) drags n6 to -0.17 V and
  flips the D latch (n5 to 1.48 V).  Hence the extra core pairs (N5 with P1/P3/N2/N4, and
  at ss also (N2,N4)) in state 010101.  The earlier CDL (ab33069, own DB inverter) gives,
  with the same method at tt, exactly the paper's core pairs: 2 per state.
- DICE core pairs are 4 per state, not 6: pairs of adjacent nodes struck in opposite
  directions that leave the other two nodes intact ((P1,N4), (P3,N2) in 0101; (P2,N1),
  (P4,N3) in 1010) are restored (in 0101 checked up to 400 fC per node at tt).  The
  struck node then has its pull-up and pull-down both on, and the restoring side wins;
  most likely our 0.42 um nfet against the 0.63 um hvt pfet, where the paper's 65 nm
  sizing (W 450/300 nm) lets these pairs flip.
<!-- sens: end -->
