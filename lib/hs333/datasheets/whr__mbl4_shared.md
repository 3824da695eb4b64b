# whr__mbl4_shared

Template **hs333**, kind **mlatch**, LEF class `CORE`.

## Function

- `Q0 = IQ0` (Liberty syntax)
- `Q1 = IQ1` (Liberty syntax)
- `Q2 = IQ2` (Liberty syntax)
- `Q3 = IQ3` (Liberty syntax)
- 4-bit latch: `IQk` follows `Dk` while `GATE` is true, holds otherwise (one `latch` group per bit in the Liberty)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| GATE | input | clock | li1 |
| D0 | input | signal | li1 |
| D1 | input | signal | li1 |
| D2 | input | signal | li1 |
| D3 | input | signal | li1 |
| Q0 | output | signal | li1 |
| Q1 | output | signal | li1 |
| Q2 | output | signal | li1 |
| Q3 | output | signal | li1 |

## Area

33.60 um x 3.33 um = **111.8880 um2** (70 sites).
Kit `sky130_fd_sc_hs__dlxtp_1`: 7.68 um wide, 25.5744 um2 (ours / kit = 4.375).

## Wells

1 nwell island(s) (measured on the layout), 1 tap column(s) of the cell's own (n+ tap to VPWR in the nwell, p+ tap to VGND); the cell ties its own wells, so it has no VPB/VNB pins.

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hs333 --pairs`.

Redundant copies: the closest two sensitive devices of different copies are MC1N and MN0a, 1.630 um apart (48 sensitive devices).

The picture marks the closest devices of two copies (orange).

## Transistors

Built model: 52 device(s), 52 finger(s); hand CDL: 52 transistor(s); kit dlxtp_1: 18.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MNB | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MNG | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MPB | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MPG | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MC0N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC0P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT0N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF0N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT0P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MF0P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN0b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN0q | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP0b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP0q | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN0a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP0a | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MC1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC1P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF1N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT1P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MF1P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN1b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1q | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP1b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP1q | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN1a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP1a | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MC2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC2P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF2N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT2P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MF2P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN2b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN2q | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP2b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP2q | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN2a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP2a | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MC3N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MC3P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MT3N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MF3N | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MT3P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MF3P | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN3b | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN3q | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP3b | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MP3q | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |
| MN3a | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP3a | pmos | sky130_fd_pr__pfet_01v8 | 0.630 | 0.150 | 1 | 0.630 |

Hand schematic (`cells/whr__mbl4_shared.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMNB | GB | GATE | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPB | GB | GATE | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMNG | G | GB | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPG | G | GB | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMC0N | GN0 | G | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC0P | GN0 | G | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT0N | m0 | G | D0 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT0P | m0 | GN0 | D0 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN0a | mb0 | m0 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0a | mb0 | m0 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN0q | Q0 | mb0 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0q | Q0 | mb0 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN0b | fb0 | mb0 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0b | fb0 | mb0 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF0N | m0 | GN0 | fb0 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF0P | m0 | G | fb0 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMC1N | GN1 | G | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC1P | GN1 | G | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT1N | m1 | G | D1 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT1P | m1 | GN1 | D1 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1a | mb1 | m1 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1a | mb1 | m1 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1q | Q1 | mb1 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1q | Q1 | mb1 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN1b | fb1 | mb1 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1b | fb1 | mb1 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF1N | m1 | GN1 | fb1 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF1P | m1 | G | fb1 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMC2N | GN2 | G | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC2P | GN2 | G | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT2N | m2 | G | D2 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT2P | m2 | GN2 | D2 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN2a | mb2 | m2 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2a | mb2 | m2 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN2q | Q2 | mb2 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2q | Q2 | mb2 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN2b | fb2 | mb2 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2b | fb2 | mb2 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF2N | m2 | GN2 | fb2 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF2P | m2 | G | fb2 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMC3N | GN3 | G | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMC3P | GN3 | G | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMT3N | m3 | G | D3 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMT3P | m3 | GN3 | D3 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN3a | mb3 | m3 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3a | mb3 | m3 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN3q | Q3 | mb3 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3q | Q3 | mb3 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMN3b | fb3 | mb3 | VGND | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3b | fb3 | mb3 | VPWR | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |
| XMF3N | m3 | GN3 | fb3 | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMF3P | m3 | G | fb3 | VPWR | sky130_fd_pr__pfet_01v8_hvt | 0.63 | 0.15 |

## Sizing choice

> whr__mbl4_shared: 4-bit multi-bit latch (D0..D3, GATE -> Q0..Q3), shared wells.  52 transistors.
>
> One shared clock buffer (GB = !GATE, G = !GB) drives the clock input G of all four
> D latches; each bit is whr__dlat_1 on G (its own complement GNi = !G, transmission gates
> D -> m (G) and fb -> m (GNi), m -> mb, mb -> fb and mb -> Q).  A local complement per bit
> keeps one struck clock node from opening four latches at once (a shared GN would be such
> a node) and lets each bit route as a module of its own.
> All bits sit in one nwell and one p-region.  The cell is about 31 um wide, so the row's
> tap cells at its ends cannot keep its middle within the latch-up tap distance (LU.2 /
> LU.3: every diffusion within 15 um of a tap): like a normal cell that wide it has one tap
> column of its own, between bits 1 and 2, and so ties its own wells (no VPB/VNB pins).
> whr__mbl4_slit is the same circuit with a well slit between bits and a tap in each well.
> Placement: clock buffer | bit 0 | bit 1 | bit 2 | bit 3, each bit a module (routed inside
> its own columns, joined on G by met2) starting on an even column (ALIGN).  Neighbouring
> bits are one island gap apart (whr audit --pairs: bit 1's clock inverter to bit 0's loop
> inverter, 1.55 um on hd272); the gap is the routing room of the joins, so widening it
> costs area (the slit variant gives 3.39 um for +17 % area).
> Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).

## Layout

![whr__mbl4_shared](whr__mbl4_shared.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D0->Q0 | whr | 0.1808 | 0.1731 | 0.0989 | 0.0628 | 15.661 |
| GATE->Q0 | whr | 0.4807 | 0.4468 | 0.0989 | 0.0630 | 69.392 |
| D1->Q1 | whr | 0.1819 | 0.1728 | 0.0985 | 0.0620 | 15.568 |
| GATE->Q1 | whr | 0.4815 | 0.4472 | 0.0985 | 0.0622 | 69.322 |
| D2->Q2 | whr | 0.1821 | 0.1728 | 0.0985 | 0.0621 | 15.582 |
| GATE->Q2 | whr | 0.4825 | 0.4468 | 0.0985 | 0.0623 | 69.342 |
| D3->Q3 | whr | 0.1831 | 0.1732 | 0.1043 | 0.0652 | 15.818 |
| GATE->Q3 | whr | 0.4847 | 0.4494 | 0.1043 | 0.0655 | 69.526 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
The bits are one module drawn four times: `make char-<t>` characterises bit 0 (the other data inputs low) and gives every bit its tables (`python -m whr.char <t> --multibit=full` characterises each bit); CI checks every bit's function on the extracted netlist at tt and ss.
