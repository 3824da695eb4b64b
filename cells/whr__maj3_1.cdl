* whr__maj3_1 -- X = maj(A,B,C) (hand schematic): mirror carry gate + inverter
.SUBCKT whr__maj3_1 A B C X VGND VNB VPB VPWR
* out = !(A&B | C&(A|B))
XMN1 na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 out B na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 out C nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP2 out B pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP3 pb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP4 pb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP5 out C pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* X = !out
XMN6 X out VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 X out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
