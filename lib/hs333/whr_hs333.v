// whr_hs333: functional models; the specify blocks carry the Liberty's timing arcs
// written by python -m whr.views hs333 from cells/whr__*.py (KIND, FUNCTION, pins)
// specify paths (rise, fall) and $setuphold limits (setup, hold) in ns from
// lib/hs333/whr_hs333__tt_025C_1v80.lib at 0.05 ns input slew, 5 fF load (the datasheets'
// point), bilinear in the tables; constraint tables at 0.05 ns on both pins

`timescale 1ns / 1ps

`celldefine
module whr__buf_2 (
    X,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign X = A;
    specify
        (A +=> X) = (0.0970, 0.1167);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__cel3_1 (
    Q,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input A;
    input B;
    input C;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg IQ;
    always @* if (~A & ~B & ~C) IQ = 1'b1;
        else if (~(~A | ~B | ~C)) IQ = 1'b0;
    assign Q = IQ;
    specify
        (A -=> Q) = (0.4905, 0.3130);
        (B -=> Q) = (0.4839, 0.3123);
        (C -=> Q) = (0.4586, 0.3050);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__clkbuf_4 (
    X,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign X = A;
    specify
        (A +=> X) = (0.0960, 0.1238);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__conb_1 (
    HI,
    LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module whr__dice_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    reg notifier;
    specify
        (D +=> Q) = (0.3899, 0.2512);
        (posedge GATE => (Q +: D)) = (0.3456, 0.2230);
        $setuphold (negedge GATE, posedge D, 0.3169, -0.2909, notifier);
        $setuphold (negedge GATE, negedge D, 0.1637, -0.1388, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__dlat_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    reg notifier;
    specify
        (D +=> Q) = (0.1913, 0.1796);
        (posedge GATE => (Q +: D)) = (0.2240, 0.1890);
        $setuphold (negedge GATE, posedge D, 0.0898, -0.0459, notifier);
        $setuphold (negedge GATE, negedge D, 0.0979, -0.0685, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__dmr_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    reg notifier;
    specify
        (D +=> Q) = (0.3568, 0.4300);
        (posedge GATE => (Q +: D)) = (0.3930, 0.4459);
        $setuphold (negedge GATE, posedge D, 0.1386, -0.0733, notifier);
        $setuphold (negedge GATE, negedge D, 0.1309, -0.0904, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
endmodule
`endcelldefine

`celldefine
module whr__fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
endmodule
`endcelldefine

`celldefine
module whr__fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
endmodule
`endcelldefine

`celldefine
module whr__hdlat_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    reg notifier;
    specify
        (D +=> Q) = (0.6505, 0.5977);
        (posedge GATE => (Q +: D)) = (0.6265, 0.5934);
        $setuphold (negedge GATE, posedge D, 0.2902, -0.2731, notifier);
        $setuphold (negedge GATE, negedge D, 0.1858, -0.1683, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign Y = ~A;
    specify
        (A -=> Y) = (0.0656, 0.0461);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__inv_4 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign Y = ~A;
    specify
        (A -=> Y) = (0.0406, 0.0304);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__maj3_1 (
    X,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
    input B;
    input C;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign X = (((A & B) | (B & C)) | (A & C));
    specify
        if ((~B & C)) (A +=> X) = (0.1866, 0.2466);
        if ((B & ~C)) (A +=> X) = (0.1827, 0.2465);
        if ((~A & C)) (B +=> X) = (0.1775, 0.2425);
        if ((A & ~C)) (B +=> X) = (0.1850, 0.2250);
        if ((~A & B)) (C +=> X) = (0.1660, 0.2170);
        if ((A & ~B)) (C +=> X) = (0.1722, 0.2065);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__mbl4_shared (
    Q0,
    Q1,
    Q2,
    Q3,
    GATE,
    D0,
    D1,
    D2,
    D3
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    output Q0;
    output Q1;
    output Q2;
    output Q3;
    input GATE;
    input D0;
    input D1;
    input D2;
    input D3;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
    reg IQ0;
    reg IQ1;
    reg IQ2;
    reg IQ3;
    always @* if (GATE) begin
        IQ0 = D0;
        IQ1 = D1;
        IQ2 = D2;
        IQ3 = D3;
    end
    assign Q0 = IQ0;
    assign Q1 = IQ1;
    assign Q2 = IQ2;
    assign Q3 = IQ3;
    reg notifier;
    specify
        (D0 +=> Q0) = (0.1808, 0.1731);
        (posedge GATE => (Q0 +: D0)) = (0.4807, 0.4468);
        (D1 +=> Q1) = (0.1819, 0.1728);
        (posedge GATE => (Q1 +: D1)) = (0.4815, 0.4472);
        (D2 +=> Q2) = (0.1821, 0.1728);
        (posedge GATE => (Q2 +: D2)) = (0.4825, 0.4468);
        (D3 +=> Q3) = (0.1831, 0.1732);
        (posedge GATE => (Q3 +: D3)) = (0.4847, 0.4494);
        $setuphold (negedge GATE, posedge D0, -0.0900, 0.1357, notifier);
        $setuphold (negedge GATE, negedge D0, -0.0528, 0.0719, notifier);
        $setuphold (negedge GATE, posedge D1, -0.0900, 0.1357, notifier);
        $setuphold (negedge GATE, negedge D1, -0.0528, 0.0719, notifier);
        $setuphold (negedge GATE, posedge D2, -0.0900, 0.1357, notifier);
        $setuphold (negedge GATE, negedge D2, -0.0528, 0.0719, notifier);
        $setuphold (negedge GATE, posedge D3, -0.0900, 0.1357, notifier);
        $setuphold (negedge GATE, negedge D3, -0.0528, 0.0719, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__mbl4_slit (
    Q0,
    Q1,
    Q2,
    Q3,
    GATE,
    D0,
    D1,
    D2,
    D3
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    output Q0;
    output Q1;
    output Q2;
    output Q3;
    input GATE;
    input D0;
    input D1;
    input D2;
    input D3;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
    reg IQ0;
    reg IQ1;
    reg IQ2;
    reg IQ3;
    always @* if (GATE) begin
        IQ0 = D0;
        IQ1 = D1;
        IQ2 = D2;
        IQ3 = D3;
    end
    assign Q0 = IQ0;
    assign Q1 = IQ1;
    assign Q2 = IQ2;
    assign Q3 = IQ3;
    reg notifier;
    specify
        (D0 +=> Q0) = (0.1812, 0.1711);
        (posedge GATE => (Q0 +: D0)) = (0.4810, 0.4445);
        (D1 +=> Q1) = (0.1817, 0.1717);
        (posedge GATE => (Q1 +: D1)) = (0.4808, 0.4451);
        (D2 +=> Q2) = (0.1818, 0.1717);
        (posedge GATE => (Q2 +: D2)) = (0.4811, 0.4453);
        (D3 +=> Q3) = (0.1845, 0.1727);
        (posedge GATE => (Q3 +: D3)) = (0.4848, 0.4483);
        $setuphold (negedge GATE, posedge D0, -0.0921, 0.1378, notifier);
        $setuphold (negedge GATE, negedge D0, -0.0515, 0.0750, notifier);
        $setuphold (negedge GATE, posedge D1, -0.0921, 0.1378, notifier);
        $setuphold (negedge GATE, negedge D1, -0.0515, 0.0750, notifier);
        $setuphold (negedge GATE, posedge D2, -0.0921, 0.1378, notifier);
        $setuphold (negedge GATE, negedge D2, -0.0515, 0.0750, notifier);
        $setuphold (negedge GATE, posedge D3, -0.0921, 0.1378, notifier);
        $setuphold (negedge GATE, negedge D3, -0.0515, 0.0750, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
endmodule
`endcelldefine

`celldefine
module whr__tmr_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    reg notifier;
    specify
        (D +=> Q) = (0.3201, 0.2998);
        (posedge GATE => (Q +: D)) = (0.3538, 0.3097);
        $setuphold (negedge GATE, posedge D, 0.0851, -0.0552, notifier);
        $setuphold (negedge GATE, negedge D, 0.1051, -0.0762, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module whr__xor2_1 (
    X,
    A,
    B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    assign X = ((A & ~B) | (~A & B));
    specify
        if (~B) (A +=> X) = (0.2228, 0.1932);
        if (B) (A -=> X) = (0.2136, 0.1152);
        if (~A) (B +=> X) = (0.2139, 0.1784);
        if (A) (B -=> X) = (0.2136, 0.1129);
    endspecify
endmodule
`endcelldefine
