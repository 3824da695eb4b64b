* whr__fill_2 -- filler (hand schematic): no devices.
.SUBCKT whr__fill_2 VGND VNB VPB VPWR
.ENDS
