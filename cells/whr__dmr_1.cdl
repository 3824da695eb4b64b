* whr__dmr_1 -- dual-modular-redundant latch (hand schematic): two D latches voted by a
* static 2-input Muller C-element.  D, GATE -> Q (Q = D).  Each latch has its own clock
* inverter (MCkN/MCkP -> GNk): a shared GN node would be one strike that opens both.
.SUBCKT whr__dmr_1 D GATE Q VGND VNB VPB VPWR
* latch 1: m1 = D while GATE=1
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
* C-element: qn = !(m1&m2 | Q&(m1|m2)), Q = !qn
XNA s1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB qn m2 s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qn Q z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 z m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 z m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA w m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPB w m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPQ qn Q w VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPA2 t1 m1 w VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPB2 qn m2 t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMNI Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI Q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
