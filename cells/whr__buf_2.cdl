* whr__buf_2 -- buffer X = A, 2x (hand schematic)
* stage 1: n1 = !A (nfet 0.42, pfet 0.64); stage 2: X = !n1, two fingers (0.65, 1.00)
.SUBCKT whr__buf_2 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
.ENDS
