# whr__mbl4_slit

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

36.48 um x 3.33 um = **121.4784 um2** (76 sites).
Kit `sky130_fd_sc_hs__dlxtp_1`: 7.68 um wide, 25.5744 um2 (ours / kit = 4.750).

## Wells

4 nwell island(s) (measured on the layout), 4 tap column(s) of the cell's own (n+ tap to VPWR in the nwell, p+ tap to VGND); the cell ties its own wells, so it has no VPB/VNB pins.
Slits (nwell to nwell): 1.320, 1.320, 1.320 um; rules: nwell.2a 1.27 um spacing, difftap.8 / difftap.10 0.18 um nwell enclosure of pdiff / n+ tap, LU.2 / LU.3 latch-up tap distance (a tap in every island).

Area overhead against `whr__mbl4_shared` (same circuit, one nwell) on hs333: 121.48 um2 vs 111.89 um2 = **+8.6%** (+6 sites; the paper: 5.4% for a whole 28 nm macro with clock buffer and checker, 0.22 um slits).

What the slit isolates in SKY130: each bit's pfets sit in an nwell island of their own (tied by the island's own tap), so charge collected by one island's junctions, and the island's potential bump, stay out of the neighbours' nwell (the paper's Pwell-slit role). What it cannot isolate: the nfets of all bits share the p-type substrate (there is no pwell layer to cut; only a deep nwell (dnwell) around each bit would give separate p-wells, at a large area cost), so a strike in the p-region can still reach neighbouring bits' n-diffusions by diffusion and a substrate potential rise; the p+ tap in every slit region only shortens that path.

## Hardness by layout

Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each device between its gate edges), measured on this layout by `whr audit hs333 --pairs`.

Redundant copies: the closest two sensitive devices of different copies are MC1N and MN0a, 2.590 um apart (48 sensitive devices).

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

Hand schematic (`cells/whr__mbl4_slit.cdl`):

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

> whr__mbl4_slit: whr__mbl4_shared with well slits (same circuit, pins and device names).
>
> Each module (the clock buffer with bit 0, bits 1, 2, 3) gets its own nwell island and its
> own tap column (an n+ tap to VPWR in the island, a p+ tap to VGND below it), and
> neighbouring islands are a slit apart (whr.chains.slit_columns, from the rules):
>   nwell.2a   nwell to nwell spacing 1.27 um (the slit)
>   difftap.8  nwell encloses pdiff by 0.18;  difftap.10  nwell encloses the n+ tap by 0.18
>   licon.5c   the diffusion ends 0.06 past its last contact column
>   LU.2/LU.3  latch-up: every diffusion within the tap distance of a tap of its own well
>              (whr__tap_1 every 14 um in the rows; here a tap in every island)
> The cell ties its own wells, so it has no VPB/VNB pins (as a tap cell).  The p-region is
> the common substrate: SKY130 has no pwell isolation without deep nwell, so the slits
> split the pfet bodies (nwell) only; see the datasheet.

## Layout

![whr__mbl4_slit](whr__mbl4_slit.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| D0->Q0 | whr | 0.1812 | 0.1711 | 0.0987 | 0.0618 | 15.427 |
| GATE->Q0 | whr | 0.4810 | 0.4445 | 0.0987 | 0.0619 | 68.991 |
| D1->Q1 | whr | 0.1817 | 0.1717 | 0.0986 | 0.0617 | 15.464 |
| GATE->Q1 | whr | 0.4808 | 0.4451 | 0.0986 | 0.0618 | 69.020 |
| D2->Q2 | whr | 0.1818 | 0.1717 | 0.0986 | 0.0617 | 15.462 |
| GATE->Q2 | whr | 0.4811 | 0.4453 | 0.0986 | 0.0619 | 69.017 |
| D3->Q3 | whr | 0.1845 | 0.1727 | 0.1037 | 0.0645 | 15.710 |
| GATE->Q3 | whr | 0.4848 | 0.4483 | 0.1038 | 0.0646 | 69.255 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
The bits are one module drawn four times: `make char-<t>` characterises bit 0 (the other data inputs low) and gives every bit its tables (`python -m whr.char <t> --multibit=full` characterises each bit); CI checks every bit's function on the extracted netlist at tt and ss.
