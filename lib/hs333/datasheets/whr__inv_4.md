# whr__inv_4

Template **hs333**, kind **comb**, LEF class `CORE`.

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

2.88 um x 3.33 um = **9.5904 um2** (6 sites).
Kit `sky130_fd_sc_hs__inv_4`: 2.40 um wide, 7.9920 um2 (ours / kit = 1.200).

## Transistors

Built model: 2 device(s), 8 finger(s); hand CDL: 2 transistor(s); kit inv_4: 8.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0 | nmos | sky130_fd_pr__nfet_01v8 | 0.650 | 0.150 | 4 | 2.600 |
| MP0 | pmos | sky130_fd_pr__pfet_01v8 | 1.000 | 0.150 | 4 | 4.000 |

Hand schematic (`cells/whr__inv_4.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | Y | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP0 | Y | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 |

## Sizing choice

> whr__inv_4: inverter, 4x drive, Y = !A.  6 sites.
>
> Four fingers of the inv_1 device pair (nfet 4 x 0.65, pfet 4 x 1.00): sources on
> columns 1, 3, 5 go to the rails, drains on columns 2 and 4 cross the band and are
> joined by a li1 jumper.  The four gates are joined by a poly bar in the band (it
> passes under the Y crossings) and contacted once, on the quiet source column 1.

## Layout

![whr__inv_4](whr__inv_4.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).

## Timing and energy at 0.05 ns input slew, 5 fF load (tt, 25 C, 1.80 V)

| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | int. energy avg (fJ) |
|---|---|---|---|---|---|---|
| A->Y | whr | 0.0406 | 0.0304 | 0.0291 | 0.0178 | 9.567 |
| A->Y | kit inv_4 | 0.0343 | 0.0202 | 0.0240 | 0.0149 | 19.671 |

Kit numbers: the kit's `sky130_fd_sc_hs__tt_025C_1v80.lib` (bilinear at the same point).
