# whr__inv_1

Template **hd272**, kind **comb**, LEF class `CORE`.

## Function

- `Y = !A` (Liberty syntax)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |
| A | input | signal | li1 |
| Y | output | signal | li1 |

## Area

1.38 um x 2.72 um = **3.7536 um2** (3 sites).
Kit `sky130_fd_sc_hd__inv_1`: 1.38 um wide, 3.7536 um2 (ours / kit = 1.000).

## Transistors

Built model: 2 device(s), 2 finger(s); hand CDL: 2 transistor(s); kit inv_1: 2.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0 | nmos | sky130_fd_pr__nfet_01v8 | 0.650 | 0.150 | 1 | 0.650 |
| MP0 | pmos | sky130_fd_pr__pfet_01v8_hvt | 1.000 | 0.150 | 1 | 1.000 |

Hand schematic (`cells/whr__inv_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | Y | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP0 | Y | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 |

## Sizing choice

> whr__inv_1: inverter, Y = !A.  3 sites.
>
> Sizing: nfet W 0.65, pfet W 1.00 (pfet_01v8_hvt is ~2x weaker per um than the nfet,
> so 1.0/0.65 balances rise and fall at unit drive).  One finger each; the source column
> (x = site 1) carries the poly contact of A in the mid-row band, the drain column
> (site 2) carries Y from ndiff to pdiff on li1.

## Layout

![whr__inv_1](whr__inv_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->Y | whr | 0.0822 | 0.0457 | 0.0747 | 0.0338 | 3.274 |
| A->Y | kit inv_1 | 0.0634 | 0.0448 | 0.0518 | 0.0306 | 2.780 |

Kit numbers: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (bilinear at the same point).
