// whr_hs333: functional models (specify paths carry the Liberty arcs)
// written by python -m whr.views hs333 from cells/whr__*.py (KIND, FUNCTION, pins)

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
        (A => X) = (0.0, 0.0);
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
        (A => Q) = (0.0, 0.0);
        (B => Q) = (0.0, 0.0);
        (C => Q) = (0.0, 0.0);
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
        (A => X) = (0.0, 0.0);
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
    reg notifier;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (D => Q) = (0.0, 0.0);
        (posedge GATE => (Q +: D)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D, 0.0, 0.0, notifier);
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
    reg notifier;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (D => Q) = (0.0, 0.0);
        (posedge GATE => (Q +: D)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D, 0.0, 0.0, notifier);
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
    reg notifier;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (D => Q) = (0.0, 0.0);
        (posedge GATE => (Q +: D)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D, 0.0, 0.0, notifier);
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
    reg notifier;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (D => Q) = (0.0, 0.0);
        (posedge GATE => (Q +: D)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D, 0.0, 0.0, notifier);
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
        (A => Y) = (0.0, 0.0);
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
        (A => Y) = (0.0, 0.0);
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
        (A => X) = (0.0, 0.0);
        (B => X) = (0.0, 0.0);
        (C => X) = (0.0, 0.0);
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
    reg notifier;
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
    specify
        (D0 => Q0) = (0.0, 0.0);
        (posedge GATE => (Q0 +: D0)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D0, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D0, 0.0, 0.0, notifier);
        (D1 => Q1) = (0.0, 0.0);
        (posedge GATE => (Q1 +: D1)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D1, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D1, 0.0, 0.0, notifier);
        (D2 => Q2) = (0.0, 0.0);
        (posedge GATE => (Q2 +: D2)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D2, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D2, 0.0, 0.0, notifier);
        (D3 => Q3) = (0.0, 0.0);
        (posedge GATE => (Q3 +: D3)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D3, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D3, 0.0, 0.0, notifier);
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
    reg notifier;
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
    specify
        (D0 => Q0) = (0.0, 0.0);
        (posedge GATE => (Q0 +: D0)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D0, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D0, 0.0, 0.0, notifier);
        (D1 => Q1) = (0.0, 0.0);
        (posedge GATE => (Q1 +: D1)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D1, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D1, 0.0, 0.0, notifier);
        (D2 => Q2) = (0.0, 0.0);
        (posedge GATE => (Q2 +: D2)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D2, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D2, 0.0, 0.0, notifier);
        (D3 => Q3) = (0.0, 0.0);
        (posedge GATE => (Q3 +: D3)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D3, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D3, 0.0, 0.0, notifier);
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
    reg notifier;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (D => Q) = (0.0, 0.0);
        (posedge GATE => (Q +: D)) = (0.0, 0.0);
        $setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier);
        $setuphold (negedge GATE, negedge D, 0.0, 0.0, notifier);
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
        (A => X) = (0.0, 0.0);
        (B => X) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
