* whr__conb_1 -- tie cell HI/LO (hand schematic)
* MN0 diode holds n low; MP0 (gate n) pulls HI up; MN1 (gate HI) pulls LO down.
.SUBCKT whr__conb_1 HI LO VGND VNB VPB VPWR
XMN0 n n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 HI n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
