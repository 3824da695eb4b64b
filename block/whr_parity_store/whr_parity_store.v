// whr_parity_store: 8-bit word + parity in whr latches, parity check, hardened error flag
// written by block/netlist.py (word: dlat; flag: whr__dice_1); cells: whr__buf_2, whr__cel3_1, whr__clkbuf_4, whr__conb_1, whr__dice_1, whr__dlat_1, whr__dmr_1, whr__hdlat_1, whr__inv_1, whr__inv_4, whr__maj3_1, whr__tmr_1, whr__xor2_1
// left out, the platform's flow cannot take it (SPEC.md 2): whr__mbl4_shared (hd272: 70 sites, 1 row(s), tap gap 59)
// left out, the platform's flow cannot take it (SPEC.md 2): whr__mbl4_slit (hd272: 82 sites, 1 row(s), tap gap 59)

module whr_parity_store (d, we, chk, q, par, err);
    input  [7:0] d;
    input  we, chk;
    output [7:0] q;
    output par, err;
    wire tie_hi, tie_lo, we_g, chk_n, chk_g, valid, mism, mism_n, mism_nd, mism_f, err_d, wp_n0, wp_n1, wp_n2, wp_n3, wp_n4, wp_n5, wp_n6, par_d, cp_n0, cp_n1, cp_n2, cp_n3, cp_n4, cp_n5, cp_n6;

    whr__conb_1 u_tie (.HI(tie_hi), .LO(tie_lo));
    whr__clkbuf_4 u_webuf (.A(we), .X(we_g));
    whr__inv_1 u_chkinv (.A(chk), .Y(chk_n));
    whr__inv_4 u_chkdrv (.A(chk_n), .Y(chk_g));
    whr__xor2_1 wp_x0 (.A(d[0]), .B(d[1]), .X(wp_n0));
    whr__xor2_1 wp_x1 (.A(d[2]), .B(d[3]), .X(wp_n1));
    whr__xor2_1 wp_x2 (.A(d[4]), .B(d[5]), .X(wp_n2));
    whr__xor2_1 wp_x3 (.A(d[6]), .B(d[7]), .X(wp_n3));
    whr__xor2_1 wp_x4 (.A(wp_n0), .B(wp_n1), .X(wp_n4));
    whr__xor2_1 wp_x5 (.A(wp_n2), .B(wp_n3), .X(wp_n5));
    whr__xor2_1 wp_x6 (.A(wp_n4), .B(wp_n5), .X(wp_n6));
    whr__buf_2 u_parbuf (.A(wp_n6), .X(par_d));
    whr__dmr_1 u_par (.D(par_d), .GATE(we_g), .Q(par));
    whr__tmr_1 u_valid (.D(tie_hi), .GATE(we_g), .Q(valid));
    whr__dlat_1 u_d0 (.D(d[0]), .GATE(we_g), .Q(q[0]));
    whr__dlat_1 u_d1 (.D(d[1]), .GATE(we_g), .Q(q[1]));
    whr__dlat_1 u_d2 (.D(d[2]), .GATE(we_g), .Q(q[2]));
    whr__dlat_1 u_d3 (.D(d[3]), .GATE(we_g), .Q(q[3]));
    whr__dlat_1 u_d4 (.D(d[4]), .GATE(we_g), .Q(q[4]));
    whr__dlat_1 u_d5 (.D(d[5]), .GATE(we_g), .Q(q[5]));
    whr__dlat_1 u_d6 (.D(d[6]), .GATE(we_g), .Q(q[6]));
    whr__hdlat_1 u_d7 (.D(d[7]), .GATE(we_g), .Q(q[7]));
    whr__xor2_1 cp_x0 (.A(q[0]), .B(q[1]), .X(cp_n0));
    whr__xor2_1 cp_x1 (.A(q[2]), .B(q[3]), .X(cp_n1));
    whr__xor2_1 cp_x2 (.A(q[4]), .B(q[5]), .X(cp_n2));
    whr__xor2_1 cp_x3 (.A(q[6]), .B(q[7]), .X(cp_n3));
    whr__xor2_1 cp_x4 (.A(cp_n0), .B(cp_n1), .X(cp_n4));
    whr__xor2_1 cp_x5 (.A(cp_n2), .B(cp_n3), .X(cp_n5));
    whr__xor2_1 cp_x6 (.A(cp_n4), .B(cp_n5), .X(cp_n6));
    whr__xor2_1 u_cmp (.A(cp_n6), .B(par), .X(mism));
    whr__inv_1 u_mismn (.A(mism), .Y(mism_n));
    whr__buf_2 u_mismd (.A(mism_n), .X(mism_nd));
    whr__cel3_1 u_filt (.A(mism_n), .B(mism_nd), .C(mism_nd), .Q(mism_f));
    whr__maj3_1 u_and (.A(mism_f), .B(valid), .C(tie_lo), .X(err_d));
    whr__dice_1 u_flag (.D(err_d), .GATE(chk_g), .Q(err));
endmodule
