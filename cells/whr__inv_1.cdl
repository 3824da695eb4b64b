* whr__inv_1 -- inverter Y = !A (hand schematic)
* nfet W 0.65, pfet_01v8_hvt W 1.00, L 0.15
.SUBCKT whr__inv_1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
