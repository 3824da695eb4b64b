// whr_hd272: functional models; the specify blocks carry the Liberty's timing arcs
// written by python -m whr.views hd272 from cells/whr__*.py (KIND, FUNCTION, pins)
// specify paths (rise, fall) and $setuphold limits (setup, hold) in ns from
// lib/hd272/whr_hd272__tt_025C_1v80.lib at 0.05 ns input slew, 5 fF load (the datasheets'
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
        (A +=> X) = (0.1058, 0.1378);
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
        (A -=> Q) = (0.6219, 0.3459);
        (B -=> Q) = (0.6175, 0.3399);
        (C -=> Q) = (0.5894, 0.3381);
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
        (A +=> X) = (0.1033, 0.1469);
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
        (D +=> Q) = (0.3696, 0.2640);
        (posedge GATE => (Q +: D)) = (0.3299, 0.2288);
        $setuphold (negedge GATE, posedge D, 0.2777, -0.2440, notifier);
        $setuphold (negedge GATE, negedge D, 0.1595, -0.1300, notifier);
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
        (D +=> Q) = (0.2230, 0.1998);
        (posedge GATE => (Q +: D)) = (0.2558, 0.2058);
        $setuphold (negedge GATE, posedge D, 0.0879, -0.0394, notifier);
        $setuphold (negedge GATE, negedge D, 0.1062, -0.0742, notifier);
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
        (D +=> Q) = (0.4135, 0.5131);
        (posedge GATE => (Q +: D)) = (0.4503, 0.5251);
        $setuphold (negedge GATE, posedge D, 0.1616, -0.0732, notifier);
        $setuphold (negedge GATE, negedge D, 0.1423, -0.1007, notifier);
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
        (D +=> Q) = (0.6531, 0.6659);
        (posedge GATE => (Q +: D)) = (0.6308, 0.6602);
        $setuphold (negedge GATE, posedge D, 0.2485, -0.2253, notifier);
        $setuphold (negedge GATE, negedge D, 0.1824, -0.1638, notifier);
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
        (A -=> Y) = (0.0822, 0.0457);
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
        (A -=> Y) = (0.0507, 0.0299);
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
        if ((~B & C)) (A +=> X) = (0.2158, 0.2976);
        if ((B & ~C)) (A +=> X) = (0.2107, 0.2917);
        if ((~A & C)) (B +=> X) = (0.2086, 0.2940);
        if ((A & ~C)) (B +=> X) = (0.2125, 0.2587);
        if ((~A & B)) (C +=> X) = (0.1969, 0.2562);
        if ((A & ~B)) (C +=> X) = (0.2006, 0.2377);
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
        (D0 +=> Q0) = (0.2159, 0.2016);
        (posedge GATE => (Q0 +: D0)) = (0.5806, 0.5378);
        (D1 +=> Q1) = (0.2169, 0.2010);
        (posedge GATE => (Q1 +: D1)) = (0.5816, 0.5376);
        (D2 +=> Q2) = (0.2098, 0.1919);
        (posedge GATE => (Q2 +: D2)) = (0.5776, 0.5245);
        (D3 +=> Q3) = (0.2147, 0.1940);
        (posedge GATE => (Q3 +: D3)) = (0.5791, 0.5269);
        $setuphold (negedge GATE, posedge D0, -0.0908, 0.1446, notifier);
        $setuphold (negedge GATE, negedge D0, -0.0568, 0.0747, notifier);
        $setuphold (negedge GATE, posedge D1, -0.0908, 0.1446, notifier);
        $setuphold (negedge GATE, negedge D1, -0.0568, 0.0747, notifier);
        $setuphold (negedge GATE, posedge D2, -0.0908, 0.1446, notifier);
        $setuphold (negedge GATE, negedge D2, -0.0568, 0.0747, notifier);
        $setuphold (negedge GATE, posedge D3, -0.0908, 0.1446, notifier);
        $setuphold (negedge GATE, negedge D3, -0.0568, 0.0747, notifier);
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
        (D0 +=> Q0) = (0.2159, 0.1986);
        (posedge GATE => (Q0 +: D0)) = (0.5674, 0.5213);
        (D1 +=> Q1) = (0.2159, 0.1988);
        (posedge GATE => (Q1 +: D1)) = (0.5668, 0.5213);
        (D2 +=> Q2) = (0.2160, 0.1988);
        (posedge GATE => (Q2 +: D2)) = (0.5671, 0.5215);
        (D3 +=> Q3) = (0.2139, 0.1921);
        (posedge GATE => (Q3 +: D3)) = (0.5630, 0.5100);
        $setuphold (negedge GATE, posedge D0, -0.0903, 0.1417, notifier);
        $setuphold (negedge GATE, negedge D0, -0.0556, 0.0728, notifier);
        $setuphold (negedge GATE, posedge D1, -0.0903, 0.1417, notifier);
        $setuphold (negedge GATE, negedge D1, -0.0556, 0.0728, notifier);
        $setuphold (negedge GATE, posedge D2, -0.0903, 0.1417, notifier);
        $setuphold (negedge GATE, negedge D2, -0.0556, 0.0728, notifier);
        $setuphold (negedge GATE, posedge D3, -0.0903, 0.1417, notifier);
        $setuphold (negedge GATE, negedge D3, -0.0556, 0.0728, notifier);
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
        (D +=> Q) = (0.3776, 0.3505);
        (posedge GATE => (Q +: D)) = (0.4122, 0.3577);
        $setuphold (negedge GATE, posedge D, 0.0881, -0.0489, notifier);
        $setuphold (negedge GATE, negedge D, 0.1241, -0.0861, notifier);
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
        if (~B) (A +=> X) = (0.2825, 0.2298);
        if (B) (A -=> X) = (0.2880, 0.1182);
        if (~A) (B +=> X) = (0.2753, 0.2124);
        if (A) (B -=> X) = (0.2836, 0.1148);
    endspecify
endmodule
`endcelldefine
