* whr__fill_1 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_1 VGND VNB VPB VPWR
.ENDS
