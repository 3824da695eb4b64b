# whr__conb_1

Template **hs333**, kind **tie**, LEF class `CORE`.

## Function

- `HI = 1` (Liberty syntax)
- `LO = 0` (Liberty syntax)

## Pins

| pin | direction | use | layer |
|---|---|---|---|
| VGND | inout | ground | met1 |
| VPWR | inout | power | met1 |
| VPB | inout | power | nwell |
| VNB | inout | ground | pwell |
| HI | output | signal | li1 |
| LO | output | signal | li1 |

## Area

1.92 um x 3.33 um = **6.3936 um2** (4 sites).
Kit `sky130_fd_sc_hs__conb_1`: 1.44 um wide, 4.7952 um2 (ours / kit = 1.333).

## Transistors

Built model: 3 device(s), 3 finger(s); hand CDL: 3 transistor(s); kit conb_1: 0.

Built model (layout):

| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |
|---|---|---|---|---|---|---|
| MN0 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MN1 | nmos | sky130_fd_pr__nfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |
| MP0 | pmos | sky130_fd_pr__pfet_01v8 | 0.420 | 0.150 | 1 | 0.420 |

Hand schematic (`cells/whr__conb_1.cdl`):

| name | d | g | s | b | model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | n | n | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0 | HI | n | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 |
| XMN1 | LO | HI | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |

## Sizing choice

> whr__conb_1: tie cell, HI = 1 and LO = 0, from transistors (no gate of the netlist
> is ever tied straight to a rail: a gate-oxide short would short the rails).
>
> MN0 is diode-connected (gate = drain = n) and holds n at VGND; MP0 (gate n) pulls HI to
> VPWR; MN1 (gate HI) pulls LO to VGND.  4 sites.  Columns: 1 = n (nfet) / VPWR (pfet),
> 2 = VGND (shared nfet source) / HI (pfet drain), 3 = LO (nfet drain).  n is contacted
> on column 1, where the band is quiet; HI's contact for MN1's gate sits on column 3, and
> HI reaches it by an L of li1 above the band.

## Layout

![whr__conb_1](whr__conb_1.png)

Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), li1 (blue), mcon (dark blue), met1 (violet).
