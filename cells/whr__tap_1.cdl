* whr__tap_1 -- well tap (hand schematic): no devices; the taps short VPB to VPWR
* and VNB to VGND, so the schematic has only the four supply pins.
.SUBCKT whr__tap_1 VGND VNB VPB VPWR
.ENDS
