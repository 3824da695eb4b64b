* whr_hd272: hand-written schematics of every cell (cells/*.cdl)

* whr__buf_2 -- buffer X = A, 2x (hand schematic)
* stage 1: n1 = !A (nfet 0.42, pfet 0.64); stage 2: X = !n1, two fingers (0.65, 1.00)
.SUBCKT whr__buf_2 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
.ENDS

* whr__clkbuf_4 -- clock buffer X = A, 4x (hand schematic)
.SUBCKT whr__clkbuf_4 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
.ENDS

* whr__conb_1 -- tie cell HI/LO (hand schematic)
* MN0 diode holds n low; MP0 (gate n) pulls HI up; MN1 (gate HI) pulls LO down.
.SUBCKT whr__conb_1 HI LO VGND VNB VPB VPWR
XMN0 n n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 HI n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

* whr__fill_1 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_1 VGND VNB VPB VPWR
.ENDS

* whr__fill_2 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_2 VGND VNB VPB VPWR
.ENDS

* whr__fill_4 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_4 VGND VNB VPB VPWR
.ENDS

* whr__inv_1 -- inverter Y = !A (hand schematic)
* nfet W 0.65, pfet_01v8_hvt W 1.00, L 0.15
.SUBCKT whr__inv_1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS

* whr__inv_4 -- inverter, 4x (hand schematic): 4 parallel fingers each side
.SUBCKT whr__inv_4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
.ENDS

* whr__maj3_1 -- X = maj(A,B,C) (hand schematic): mirror carry gate + inverter
.SUBCKT whr__maj3_1 A B C X VGND VNB VPB VPWR
* out = !(A&B | C&(A|B))
XMN1 na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 out B na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 out C nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 out B pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 pb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 pb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 out C pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* X = !out
XMN6 X out VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 X out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS

* whr__tap_1 -- well tap (hand schematic): no devices; the taps short VPB to VPWR
* and VNB to VGND, so the schematic has only the four supply pins.
.SUBCKT whr__tap_1 VGND VNB VPB VPWR
.ENDS

* whr__xor2_1 -- X = A xor B (hand schematic): n1 = NOR(A,B); X = AOI21(A,B,n1)
.SUBCKT whr__xor2_1 A B X VGND VNB VPB VPWR
* NOR2
XMN0a n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0b n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0a p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP0b n1 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* AOI21: X = !((A&B) | n1)
XMN1a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1b q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1c X B q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1b m B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1c X n1 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
