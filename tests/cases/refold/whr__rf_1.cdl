* whr__rf_1 -- re-fold test cell (hand schematic, hd272 flavour)
.SUBCKT whr__rf_1 A B Z VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15 m=2
XMN5 Z Y Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Z Y Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XMN4 Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Q B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15 m=3
XMN6 Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
.ENDS
