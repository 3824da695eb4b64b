* whr__fill_4 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_4 VGND VNB VPB VPWR
.ENDS
