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
