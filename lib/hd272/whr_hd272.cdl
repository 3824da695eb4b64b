* whr_hd272: hand-written schematics of every cell (cells/*.cdl)

* whr__fill_1 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_1 VGND VNB VPB VPWR
.ENDS

* whr__inv_1 -- inverter Y = !A (hand schematic)
* nfet W 0.65, pfet_01v8_hvt W 1.00, L 0.15
.SUBCKT whr__inv_1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS

* whr__tap_1 -- well tap (hand schematic): no devices; the taps short VPB to VPWR
* and VNB to VGND, so the schematic has only the four supply pins.
.SUBCKT whr__tap_1 VGND VNB VPB VPWR
.ENDS
