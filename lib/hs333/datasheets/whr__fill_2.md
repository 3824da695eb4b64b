# whr__fill_2

Template **hs333**, kind **fill**, LEF class `CORE SPACER`.

## Function

- none (fill cell: power and body pins only)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |

## Area

0.96 um x 3.33 um = **3.1968 um2** (2 sites).
Kit `sky130_fd_sc_hs__fill_2`: 0.96 um wide, 3.1968 um2 (ours / kit = 1.000).

## Transistors

Built model: 0 device(s), 0 finger(s); hand CDL: 0 transistor(s); kit fill_2: 0.

## Sizing choice

> whr__fill_2: filler, 2 sites (see whr__fill_1).

## Layout

![whr__fill_2](whr__fill_2.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).
