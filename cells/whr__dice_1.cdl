* whr__dice_1 -- DICE latch (hand schematic), D, GATE -> Q
* Storage nodes n1..n4 (Calin et al. 1996; names as in Table I of the hardened-latch paper):
*   Pi: VPWR -> ni, gate n(i-1);  Ni: ni -> VGND, gate n(i+1)   (indices mod 4)
* Write while GATE=1 through nfet access devices: n1 = n3 = D, n2 = n4 = DB = !D.  Q = !n2.
.SUBCKT whr__dice_1 D GATE Q VGND VNB VPB VPWR
XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP4 n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n3 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n4 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* data inverter
XMND DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* write access (GATE=1)
XMT1 n1 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2 n2 GATE DB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3 n3 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT4 n4 GATE DB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
XMNQ Q n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ Q n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
