# Latches in hd272

<!-- cost: begin (whr.latchtable) -->
## Cost (tt, 25 C, 1.80 V; D->Q transparent, 0.05 ns slew, 5 fF load)

| latch | transistors | area um^2 | rows | D->Q rise / fall ns | energy fJ/transition | leakage nW |
|---|---|---|---|---|---|---|
| whr__dice_1 | 16 | 50.05 | 2 | 0.3696 / 0.2640 | 58.02 | 0.0080 |
| whr__dlat_1 | 12 | 17.52 | 1 | 0.2230 / 0.1998 | 16.21 | 0.0075 |
| whr__dmr_1 | 32 | 65.06 | 2 | 0.4135 / 0.5131 | 40.31 | 0.0162 |
| whr__hdlat_1 | 40 | 70.07 | 2 | 0.6531 / 0.6659 | 89.22 | 0.0167 |
| whr__tmr_1 | 44 | 70.07 | 2 | 0.3776 / 0.3505 | 64.09 | 0.0236 |
| kit dlxtp_1 | 18 | 15.01 | 1 | 0.3371 / 0.2346 | 20.28 | 0.0079 |

Ratios to our plain latch (whr__dlat_1), and the paper's Table III (65 nm, 1.0 V) as
ratios to its DICE row (it has no plain-latch row):

| latch | ours: transistors / dlat | area / dlat | D->Q / dlat | paper: transistors / DICE | D->Q / DICE |
|---|---|---|---|---|---|
| whr__dice_1 | 1.33 | 2.86 | 1.66 | 1.00 | 1.00 |
| whr__dlat_1 | 1.00 | 1.00 | 1.00 | - | - |
| whr__dmr_1 | 2.67 | 3.71 | 2.30 | 1.20 | 0.95 |
| whr__hdlat_1 | 3.33 | 4.00 | 2.99 | 1.60 | 1.13 |
| whr__tmr_1 | 3.67 | 4.00 | 1.69 | 1.90 | 0.97 |
| (paper only) double DICE | - | - | - | 1.90 | 1.03 |

Reading: the paper's hardened latch costs 1.60x a DICE in transistors and 1.13x in delay; ours costs 2.50x our DICE in transistors
(40 against the paper's 32: its Fig. 2 is not in our copy; our devices are listed in the
CDL header) and 1.80x in D->Q: D -> D latch -> C-element -> output inverter is two stages
longer than the DICE's path, on 1x routed devices (0.42 / 0.63 um fingers).

A latch of cells/ without a Liberty (not yet characterised) has no row here.
<!-- cost: end -->

<!-- sens: begin (whr.sensreport) -->
## Sensitivity (whr sens)

Written by `make sens` (`whr sens <cell> --corner tt,ss` on the hand CDL of each latch, then
`python -m whr.sensreport`); method in `src/whr/sens.py`.  The latch is written (GATE=1 with
D) and held (GATE=0); off transistors (|Vgs| < model vth) whose non-rail diffusion sits on
the other half of VDD from where a strike pulls are the sensitive ones; a strike is a
double-exponential current (tau_r 5 ps, tau_f 50 ps) from that node (NMOS pulls low, PMOS
pulls high) at 1 ns; Q is sampled 2 ns later.  Each node's critical charge (node crosses
VDD/2) is found first (grid and section); then singles, all pairs and all same-well triples
are struck together with 3x the largest critical charge of the state.  The double-strike
critical charge is the least charge per node that upsets Q when two distinct struck nodes
are hit at once, minimised over the sensitive pairs (grid below the strike charge, then
section).  tt = 1.80 V 25 C, ss = 1.60 V 100 C, 5 fF on Q.  Pairs and triples by device are
in `tests/cases/<kind>_pairs.yaml`.

### The five latches

Both stored states summed; "core" counts only the paper's kind of devices (P<i>/N<i>, our
C-element P9b = the paper's P9); the paper's count for both states in brackets (Table I DICE,
Table IV hardened latch).

| latch | corner | sensitive pairs / tested | distinct node pairs | core pairs (paper) | same-well triples | single upsets | smallest node Qcrit fC | smallest single-strike upset fC | smallest double-strike Qcrit fC (pair, state) |
|---|---|---|---|---|---|---|---|---|---|
| whr__dlat_1 | tt | 26/30 | 18 | - (-) | 13 | 8 | 5.6 | 8.6 | 5.4 (MN1,MP2, D=1) |
| whr__dlat_1 | ss | 26/30 | 18 | - (-) | 13 | 8 | 4.1 | 6.5 | 3.8 (MN1,MP2, D=1) |
| whr__dice_1 | tt | 24/56 | 12 | 8 (12) | 20 | 0 | 5.8 | - | 5.1 (P3,N4, 0101) |
| whr__dice_1 | ss | 24/56 | 12 | 8 (12) | 20 | 0 | 3.9 | 236.0 | 3.4 (P3,N4, 0101) |
| whr__dmr_1 | tt | 80/156 | 42 | - (-) | 106 | 0 | 6.5 | - | 9.8 (MN1a,MN2a, D=0) |
| whr__dmr_1 | ss | 80/156 | 42 | - (-) | 106 | 0 | 4.6 | - | 7.4 (MN1a,MN2a, D=0) |
| whr__tmr_1 | tt | 96/342 | 54 | - (-) | 404 | 0 | 5.6 | - | 9.4 (MT1N,MT2N, D=1) |
| whr__tmr_1 | ss | 96/342 | 54 | - (-) | 404 | 0 | 4.1 | - | 7.1 (MT2N,MT3N, D=1) |
| whr__hdlat_1 | tt | 24/210 | 12 | 4 (4) | 93 | 0 | 5.8 | - | 11.5 (N5,N9, 010101) |
| whr__hdlat_1 | ss | 24/210 | 12 | 4 (4) | 93 | 0 | 3.9 | - | 8.9 (N5,N9, 010101) |

"Single upsets" counts sensitive transistors whose strike alone, at the strike charge,
upsets Q; the single-strike upset charge is the least charge of one node that upsets Q,
searched up to 256 fC ("-": none).  For the plain latch the double-strike charge is no
hardening figure: its pairs include a node that one strike already upsets.

### Per state

| latch | corner | state | sensitive transistors | single upsets | sensitive pairs / tested | distinct node pairs | core pairs / paper | same-well triples / tested | core triples / paper | Qcrit min..max fC | strike fC | double-strike Qcrit fC (pair) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| whr__dlat_1 | tt | D=0 | 6 | 4 | 14/15 | 10 | - / - | 4/4 | - / - | 6.8..20.0 | 60.0 | 5.7 (MP1,MN2) |
| whr__dlat_1 | tt | D=1 | 6 | 4 | 12/15 | 8 | - / - | 9/10 | - / - | 5.6..17.2 | 51.8 | 5.4 (MN1,MP2) |
| whr__dlat_1 | ss | D=0 | 6 | 4 | 14/15 | 10 | - / - | 4/4 | - / - | 4.7..13.1 | 39.4 | 3.9 (MP1,MN2) |
| whr__dlat_1 | ss | D=1 | 6 | 4 | 12/15 | 8 | - / - | 9/10 | - / - | 4.1..10.6 | 31.9 | 3.8 (MN1,MP2) |
| whr__dice_1 | tt | 0101 | 8 | 0 | 15/28 | 8 | 4 / 6 | 11/11 | - / - | 5.8..19.8 | 59.2 | 5.1 (P3,N4) |
| whr__dice_1 | tt | 1010 | 8 | 0 | 9/28 | 4 | 4 / 6 | 9/11 | - / - | 7.4..17.8 | 53.2 | 5.1 (P4,N1) |
| whr__dice_1 | ss | 0101 | 8 | 0 | 15/28 | 8 | 4 / 6 | 11/11 | - / - | 3.9..13.1 | 39.4 | 3.4 (P3,N4) |
| whr__dice_1 | ss | 1010 | 8 | 0 | 9/28 | 4 | 4 / 6 | 9/11 | - / - | 5.3..11.1 | 33.4 | 3.4 (P4,N1) |
| whr__dmr_1 | tt | D=0 | 13 | 0 | 40/78 | 21 | - / - | 47/55 | - / - | 6.8..22.5 | 67.5 | 9.8 (MN1a,MN2a) |
| whr__dmr_1 | tt | D=1 | 13 | 0 | 40/78 | 21 | - / - | 59/88 | - / - | 6.5..20.0 | 60.0 | 10.4 (MT1N,MT2N) |
| whr__dmr_1 | ss | D=0 | 13 | 0 | 40/78 | 21 | - / - | 47/55 | - / - | 4.7..15.1 | 45.4 | 7.4 (MN1a,MN2a) |
| whr__dmr_1 | ss | D=1 | 13 | 0 | 40/78 | 21 | - / - | 59/88 | - / - | 4.6..11.2 | 33.8 | 8.1 (MT1N,MT2N) |
| whr__tmr_1 | tt | D=0 | 19 | 0 | 48/171 | 27 | - / - | 175/255 | - / - | 6.8..20.0 | 60.0 | 12.0 (MT1P,MN3a) |
| whr__tmr_1 | tt | D=1 | 19 | 0 | 48/171 | 27 | - / - | 229/459 | - / - | 5.6..19.2 | 57.8 | 9.4 (MT1N,MT2N) |
| whr__tmr_1 | ss | D=0 | 19 | 0 | 48/171 | 27 | - / - | 175/255 | - / - | 4.7..13.1 | 39.4 | 8.1 (MT1P,MT2P) |
| whr__tmr_1 | ss | D=1 | 19 | 0 | 48/171 | 27 | - / - | 229/459 | - / - | 4.1..12.0 | 36.0 | 7.1 (MT2N,MT3N) |
| whr__hdlat_1 | tt | 010101 | 15 | 0 | 12/105 | 6 | 2 / 2 | 50/104 | 5 / 5 | 5.8..22.5 | 67.5 | 11.5 (N5,N9) |
| whr__hdlat_1 | tt | 101010 | 15 | 0 | 12/105 | 6 | 2 / 2 | 43/104 | 5 / 5 | 6.5..19.0 | 57.0 | 15.9 (MT5N,PQ) |
| whr__hdlat_1 | ss | 010101 | 15 | 0 | 12/105 | 6 | 2 / 2 | 50/104 | 5 / 5 | 3.9..15.0 | 45.0 | 8.9 (N5,N9) |
| whr__hdlat_1 | ss | 101010 | 15 | 0 | 12/105 | 6 | 2 / 2 | 43/104 | 5 / 5 | 4.6..11.0 | 33.0 | 10.6 (MT5N,PQ) |

Netlists (sha256, first 16): whr__dlat_1 10c12e0d7d95c5d6, whr__dice_1 69ba7eb6755774a1, whr__dmr_1 5f809a7cb47ae428, whr__tmr_1 a28ac8a037f5f057, whr__hdlat_1 ab97c0d49c860438.
<!-- sens: end -->

### Notes on the sensitivity tables (hand-written; recheck when `make sens` changes them)

What agrees with the paper: no hardened latch (DICE, DMR, TMR, hdlat) is upset by any single
strike at the strike charge, while the plain latch is (4 of 6 sensitive transistors per
state).  For whr__hdlat_1 the core pairs are exactly the paper's two per state ((N9,N5),
(N9,P6) in 010101; (P9b,P5), (P9b,N6) in 101010) and every triple of Table V is found, at
both corners.

Why we count more pairs than the paper:
- Every sensitive *node* is reached by all off devices on it, so devices the paper does not
  list add pairs: the write-access nfets (MT*) of the DICE sit on the storage nodes (MT2 on
  n2 behaves as N2), the D latch's transmission gates (MT5P/MT6P on n5), the C-element's
  feedback devices (NQ with N9 on qn; PQ with P9b) and the output inverter.  The "distinct
  node pairs" column removes these duplicates.
- A struck node is driven beyond the rail until its own drain junction clamps it; an nfet
  access device with its gate at 0 V then conducts from the other side.  In the DICE the
  data inverter's DB node (MND, state 0101) reaches n2/n4 through MT2/MT4 this way (six
  pairs with MND); the mirrored PMOS case (MPD pulling DB above VDD) does not open an nfet,
  hence 15 vs 9 pairs in the two states.  The same path is the one single strike that
  upsets the DICE at all: DB pulled low with 236 fC at ss (state 0101), about 60x DB's
  critical charge.
- DICE core pairs are 4 per state, not 6: the pairs of adjacent nodes struck in opposite
  directions whose strikes do not disable each other's restoring device ((P1,N4), (P3,N2)
  in 0101; (P2,N1), (P4,N3) in 1010) are restored; the struck node has its pull-up and
  pull-down both on and the restoring side wins, most likely our 0.42 um nfet against the
  0.63 um hvt pfet, where the paper's 65 nm sizing (W 450/300 nm) lets these pairs flip.

Double-strike critical charge: the DICE is the cheapest to upset with two strikes, 5.1 fC
per node at tt (3.4 at ss) on (P3,N4) / (P4,N1): n3 pulled up turns off P4, n4's pull-up,
while n4 pulled down turns off N3, n3's pull-down, so each strike removes the other node's
restoring device and the pair flips below the single-node critical charge of either node
(n3 16.0, n4 7.4 fC at tt) and below the plain latch's single-strike upset charge (8.6 fC).
The DMR and TMR latches need 9-10 fC per node (tt) on two copies of the same node in two
redundant latches; whr__hdlat_1 needs the most, 11.5 fC (tt) on (N5,N9).
