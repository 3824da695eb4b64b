// Yosys techmap (ORFS LATCH_MAP_FILE): every inferred latch onto the hardened latch
// whr__hdlat_1 (D, GATE -> Q, transparent while GATE is high); an active-low enable goes
// through whr__inv_1.
module \$_DLATCH_P_ (input E, input D, output Q);
    whr__hdlat_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
    wire en;
    whr__inv_1 _TECHMAP_REPLACE_inv (.A(E), .Y(en));
    whr__hdlat_1 _TECHMAP_REPLACE_ (.D(D), .GATE(en), .Q(Q));
endmodule
