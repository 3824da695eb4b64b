// whr_hd272: blackbox modules with power pins (yosys, openroad)
// written by python -m whr.views hd272 from cells/whr__*.py (KIND, FUNCTION, pins)


(* blackbox *)
module whr__buf_2 (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__cel3_1 (Q, A, B, C, VPWR, VGND, VPB, VNB);
    output Q;
    input A;
    input B;
    input C;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__clkbuf_4 (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__conb_1 (HI, LO, VPWR, VGND, VPB, VNB);
    output HI;
    output LO;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__dice_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
    output Q;
    input D;
    input GATE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__dlat_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
    output Q;
    input D;
    input GATE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__dmr_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
    output Q;
    input D;
    input GATE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__fill_1 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__fill_2 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__fill_4 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__hdlat_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
    output Q;
    input D;
    input GATE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__inv_1 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input A;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__inv_4 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input A;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__maj3_1 (X, A, B, C, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    input B;
    input C;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__mbl4_shared (Q0, Q1, Q2, Q3, GATE, D0, D1, D2, D3, VPWR, VGND);
    output Q0;
    output Q1;
    output Q2;
    output Q3;
    input GATE;
    input D0;
    input D1;
    input D2;
    input D3;
    inout VPWR;
    inout VGND;
endmodule

(* blackbox *)
module whr__mbl4_slit (Q0, Q1, Q2, Q3, GATE, D0, D1, D2, D3, VPWR, VGND);
    output Q0;
    output Q1;
    output Q2;
    output Q3;
    input GATE;
    input D0;
    input D1;
    input D2;
    input D3;
    inout VPWR;
    inout VGND;
endmodule

(* blackbox *)
module whr__tap_1 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__tmr_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
    output Q;
    input D;
    input GATE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule

(* blackbox *)
module whr__xor2_1 (X, A, B, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    input B;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule
