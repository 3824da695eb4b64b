* whr_hd272: hand-written schematics of every cell (cells/*.cdl)

* whr__buf_2 -- buffer X = A, 2x (hand schematic)
* stage 1: n1 = !A (nfet 0.42, pfet 0.64); stage 2: X = !n1, two fingers (0.65, 1.00)
.SUBCKT whr__buf_2 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
.ENDS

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

* whr__dlat_1 -- positive-transparent D latch (hand schematic)
.SUBCKT whr__dlat_1 D GATE Q VGND VNB VPB VPWR
* clock inverter GN = !GATE
XMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* TG1: D -> m while GATE=1
XMN1 m GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m GN D VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* mb = !m ; Q = !mb
XMN2 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* hold loop: fb = !mb ; TG2: fb -> m while GATE=0
XMN4 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN5 m GN fb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m GATE fb VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS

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

* whr__fill_1 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_1 VGND VNB VPB VPWR
.ENDS

* whr__fill_2 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_2 VGND VNB VPB VPWR
.ENDS

* whr__fill_4 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_4 VGND VNB VPB VPWR
.ENDS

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
XMP1 pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP2 out B pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP3 pb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP4 pb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP5 out C pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* X = !out
XMN6 X out VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 X out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS

* whr__mbl4_shared -- 4-bit multi-bit latch, shared wells (hand schematic)
* One tap column between bits 1 and 2 ties the wells: pfet bodies on VPWR, nfet bodies on VGND;
* no VPB/VNB ports
* One shared clock buffer GB = !GATE, G = !GB drives the clock of four D latches;
* bit i (as whr__dlat_1 on G): GNi = !G, TG D<i> -> m<i> while G=1, mb<i> = !m<i>,
* Q<i> = !mb<i>, fb<i> = !mb<i>, TG fb<i> -> m<i> while G=0.
.SUBCKT whr__mbl4_shared GATE D0 D1 D2 D3 Q0 Q1 Q2 Q3 VGND VPWR
* clock buffer
XMNB GB GATE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB GB GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMNG G GB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPG G GB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 0
XMC0N GN0 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC0P GN0 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT0N m0 G D0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT0P m0 GN0 D0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN0a mb0 m0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0a mb0 m0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN0q Q0 mb0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0q Q0 mb0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN0b fb0 mb0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0b fb0 mb0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF0N m0 GN0 fb0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF0P m0 G fb0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 1
XMC1N GN1 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC1P GN1 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT1N m1 G D1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1P m1 GN1 D1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1a mb1 m1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a mb1 m1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1q Q1 mb1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1q Q1 mb1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1b fb1 mb1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1b fb1 mb1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF1N m1 GN1 fb1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF1P m1 G fb1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 2
XMC2N GN2 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC2P GN2 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT2N m2 G D2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2P m2 GN2 D2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2a mb2 m2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2a mb2 m2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2q Q2 mb2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2q Q2 mb2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2b fb2 mb2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2b fb2 mb2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF2N m2 GN2 fb2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2P m2 G fb2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 3
XMC3N GN3 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC3P GN3 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT3N m3 G D3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3P m3 GN3 D3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3a mb3 m3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3a mb3 m3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3q Q3 mb3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3q Q3 mb3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3b fb3 mb3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3b fb3 mb3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF3N m3 GN3 fb3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3P m3 G fb3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS

* whr__mbl4_slit -- 4-bit multi-bit latch, well-slit (hand schematic).
* The cell ties its own wells: pfet bodies on VPWR (four nwell islands, each tapped),
* nfet bodies on VGND (the substrate, tapped in every island); no VPB/VNB ports
* One shared clock buffer GB = !GATE, G = !GB drives the clock of four D latches;
* bit i (as whr__dlat_1 on G): GNi = !G, TG D<i> -> m<i> while G=1, mb<i> = !m<i>,
* Q<i> = !mb<i>, fb<i> = !mb<i>, TG fb<i> -> m<i> while G=0.
.SUBCKT whr__mbl4_slit GATE D0 D1 D2 D3 Q0 Q1 Q2 Q3 VGND VPWR
* clock buffer
XMNB GB GATE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB GB GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMNG G GB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPG G GB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 0
XMC0N GN0 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC0P GN0 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT0N m0 G D0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT0P m0 GN0 D0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN0a mb0 m0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0a mb0 m0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN0q Q0 mb0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0q Q0 mb0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN0b fb0 mb0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0b fb0 mb0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF0N m0 GN0 fb0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF0P m0 G fb0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 1
XMC1N GN1 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC1P GN1 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT1N m1 G D1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1P m1 GN1 D1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1a mb1 m1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a mb1 m1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1q Q1 mb1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1q Q1 mb1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN1b fb1 mb1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1b fb1 mb1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF1N m1 GN1 fb1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF1P m1 G fb1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 2
XMC2N GN2 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC2P GN2 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT2N m2 G D2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2P m2 GN2 D2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2a mb2 m2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2a mb2 m2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2q Q2 mb2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2q Q2 mb2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2b fb2 mb2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2b fb2 mb2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF2N m2 GN2 fb2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2P m2 G fb2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* bit 3
XMC3N GN3 G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC3P GN3 G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMT3N m3 G D3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3P m3 GN3 D3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3a mb3 m3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3a mb3 m3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3q Q3 mb3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3q Q3 mb3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN3b fb3 mb3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3b fb3 mb3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMF3N m3 GN3 fb3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3P m3 G fb3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ENDS

* whr__tap_1 -- well tap (hand schematic): no devices; the taps short VPB to VPWR
* and VNB to VGND, so the schematic has only the four supply pins.
.SUBCKT whr__tap_1 VGND VNB VPB VPWR
.ENDS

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
