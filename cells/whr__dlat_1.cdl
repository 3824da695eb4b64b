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
