* whr__clkbuf_4 -- clock buffer X = A, 4x (hand schematic)
.SUBCKT whr__clkbuf_4 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
.ENDS
