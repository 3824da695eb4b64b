* whr__xor2_1 -- X = A xor B (hand schematic): n1 = NOR(A,B); X = AOI21(A,B,n1)
.SUBCKT whr__xor2_1 A B X VGND VNB VPB VPWR
* NOR2
XMN0a n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0b n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0a p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP0b n1 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* AOI21: X = !((A&B) | n1)
XMN1a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1b q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1c X B q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP1b m B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP1c X n1 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
