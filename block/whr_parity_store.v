// whr_parity_store: 8-bit word + parity in whr latches, parity check, hardened error flag
// written by block/netlist.py (word: mbl4_slit; flag: whr__hdlat_1); cells: whr__buf_2, whr__cel3_1, whr__clkbuf_4, whr__conb_1, whr__dice_1, whr__dlat_1, whr__dmr_1, whr__hdlat_1, whr__inv_1, whr__inv_4, whr__maj3_1, whr__mbl4_shared, whr__mbl4_slit, whr__tmr_1, whr__xor2_1

module whr_parity_store (d, we, chk, q, par, err);
    input  [7:0] d;
    input  we, chk;
    output [7:0] q;
    output par, err;
    wire tie_hi, tie_lo, we_g, chk_n, chk_g, valid, mism, mism_n, mism_nd, mism_f, err_d, wp_n0, wp_n1, wp_n2, wp_n3, wp_n4, wp_n5, wp_n6, sh0, sh1, shw0, shw1, shw2, shw3, cp_n0, cp_n1, cp_n2, cp_n3, cp_n4, cp_n5, cp_n6;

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
    whr__dice_1 u_par (.D(wp_n6), .GATE(we_g), .Q(par));
    whr__dlat_1 u_valid (.D(tie_hi), .GATE(we_g), .Q(valid));
    whr__mbl4_slit u_w0 (.GATE(we_g), .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]));
    whr__mbl4_slit u_w1 (.GATE(we_g), .D0(d[4]), .D1(d[5]), .D2(d[6]), .D3(d[7]), .Q0(q[4]), .Q1(q[5]), .Q2(q[6]), .Q3(q[7]));
    whr__tmr_1 u_sh0 (.D(q[0]), .GATE(chk_g), .Q(sh0));
    whr__dmr_1 u_sh1 (.D(q[1]), .GATE(chk_g), .Q(sh1));
    whr__mbl4_shared u_shw (.GATE(chk_g), .D0(q[0]), .D1(q[1]), .D2(q[2]), .D3(q[3]), .Q0(shw0), .Q1(shw1), .Q2(shw2), .Q3(shw3));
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
    whr__hdlat_1 u_flag (.D(err_d), .GATE(chk_g), .Q(err));
endmodule
