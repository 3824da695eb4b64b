* whr__tmr_1 -- triple-modular-redundant latch (hand schematic): three D latches and a
* majority voter (mirror carry gate on mb1..mb3, out = maj(m1,m2,m3)), Q = out buffered.
* Each latch has its own clock inverter (MCkN/MCkP -> GNk): one shared GN node would be a
* single strike that opens all three latches at once.  44 transistors.
.SUBCKT whr__tmr_1 D GATE Q VGND VNB VPB VPWR
* latch 1
XMC1N GN1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC1P GN1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT1N m1 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1P m1 GN1 D VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1a mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1b fb1 mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1b fb1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF1N m1 GN1 fb1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF1P m1 GATE fb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* latch 2
XMC2N GN2 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC2P GN2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT2N m2 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2P m2 GN2 D VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2a mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2a mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2b fb2 mb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2b fb2 mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF2N m2 GN2 fb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2P m2 GATE fb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* latch 3
XMC3N GN3 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC3P GN3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT3N m3 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3P m3 GN3 D VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3a mb3 m3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3a mb3 m3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3b fb3 mb3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3b fb3 mb3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF3N m3 GN3 fb3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3P m3 GATE fb3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* voter: out = !(mb1&mb2 | mb3&(mb1|mb2))
XMV1 na mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMV2 out mb2 na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMV3 nb mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMV4 nb mb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMV5 out mb3 nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW1 pa mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMW2 out mb2 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMW3 pb mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMW4 pb mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMW5 out mb3 pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* output buffer
XMNO1 ob out VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO1 ob out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMNO2 Q ob VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO2 Q ob VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
