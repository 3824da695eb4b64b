# whr__tap_1

Template **hd272**, kind **tap**, LEF class `CORE WELLTAP`.

## Function

- none (tap cell: power and body pins only)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |

## Area

0.46 um x 2.72 um = **1.2512 um2** (1 sites).
Kit `sky130_fd_sc_hd__tap_1`: 0.46 um wide, 1.2512 um2 (ours / kit = 1.000).

## Transistors

Built model: 0 device(s), 0 finger(s); hand CDL: 0 transistor(s).

## Sizing choice

> whr__tap_1: well tap, 1 site.  VGND to the substrate through a p+ tap, VPWR to the
> nwell through an n+ tap.  Placed every 14 um or closer (ORFS tapcell -distance 14,
> LU.2/LU.3 latch-up tap distance).  The implant plan follows the kit tap so that our
> tap abuts kit hd cells (nsd.2/psd.2); the tap diffusions and contacts are our own.

## Layout

![whr__tap_1](whr__tap_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).
