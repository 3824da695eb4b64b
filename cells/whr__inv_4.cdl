* whr__inv_4 -- inverter, 4x (hand schematic): 4 parallel fingers each side
.SUBCKT whr__inv_4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
.ENDS
