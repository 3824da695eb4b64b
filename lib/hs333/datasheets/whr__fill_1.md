# whr__fill_1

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

0.48 um x 3.33 um = **1.5984 um2** (1 sites).
Kit `sky130_fd_sc_hs__fill_1`: 0.48 um wide, 1.5984 um2 (ours / kit = 1.000).

## Transistors

Built model: 0 device(s), 0 finger(s); hand CDL: 0 transistor(s); kit fill_1: 0.

## Sizing choice

> whr__fill_1: filler, 1 site.  met1 rails, nwell and implant strips only: no li1
> rail (a filler's li1 carries no current; every logic cell ties its own li1 to met1).

## Layout

![whr__fill_1](whr__fill_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).
