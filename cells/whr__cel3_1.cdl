* whr__cel3_1 -- inverting 3-input Muller C-element (hand schematic)
* stage x = !(A&B&C | qi&(A|B|C)), loop inverter qi = !x, output inverter Q = !qi = x:
* 000 -> Q=1, 111 -> Q=0, otherwise Q holds.
* N9/P9b are the stack devices next to x (gate C); *b devices form the feedback half.
.SUBCKT whr__cel3_1 A B C Q VGND VNB VPB VPWR
XN7 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 s2 B s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 x C s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ x qi z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7b z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8b z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9b z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 w A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP8 w B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP9 w C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPQ x qi w VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP7b t1 A w VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP8b t2 B t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP9b x C t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* loop inverter qi = !x
XMNI qi x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI qi x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* output inverter Q = !qi
XMNO Q qi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Q qi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS
