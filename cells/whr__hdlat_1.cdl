* whr__hdlat_1 -- hardened latch (Xu Hui, Zeng Yun): D latch + DICE latch voted by an
* inverting 3-input Muller C-element (hand schematic).  D, GATE -> Q (Q = D).
* Numbering (defined here; the paper's Fig. 2 is not in our copy):
*   P1..P4 N1..N4  DICE core on n1..n4: Pi VPWR->ni gate n(i-1); Ni ni->VGND gate n(i+1)
*   MT1..MT4       DICE nfet write access (GATE=1): n1 = n3 = D, n2 = n4 = DB
*   P5/N5          D-latch inverter n5 -> n6;  P6/N6  loop inverter n6 -> f6
*   MT5N/MT5P      input transmission gate D -> n5 (GATE=1); MT6N/MT6P loop gate f6 -> n5 (GATE=0)
*   P7/N7 P8/N8 P9/N9  C-element stack devices with gates n1, n3, n5; P9 and N9 touch qn
*   P7b..P9b N7b..N9b PQ NQ  C-element feedback half (state held by feedback from Q)
*   MNI/MPI        Q = !qn (the feedback node and the output)
* Hold state n1..n6 = 010101 (D=0): Q=0, qn=1.
.SUBCKT whr__hdlat_1 D GATE Q VGND VNB VPB VPWR
* clock and data inverters
XMNC GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMND DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* D latch
XMT5N n5 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT5P n5 GN D VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN5 n6 n5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 n6 n5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN6 f6 n6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 f6 n6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT6N n5 GN f6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT6P n5 GATE f6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* DICE
XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP4 n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n3 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n4 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1 n1 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2 n2 GATE DB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3 n3 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT4 n4 GATE DB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C-element: qn = !(n1&n3&n5 | Q&(n1|n3|n5))
XN7 s1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 s2 n3 s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 qn n5 s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qn Q z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7b z n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8b z n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9b z n5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 w n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP8 w n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP9 w n5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPQ qn Q w VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP7b t1 n1 w VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP8b t2 n3 t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP9b qn n5 t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* output / feedback inverter
XMNI Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI Q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
