// whr_config_bank: a 64-bit configuration register held in hardened latches.
// Eight bytes; byte i is transparent to d while we[i] is high and holds when it falls.
// Written as RTL and synthesised: every latch Yosys infers is mapped onto whr__hdlat_1
// (cells_latch_whr.v; block/flow.py BANK_LATCHES while the platform's flow cannot take
// it), so the block keeps its 64 bits in 64 hardened latches.
module whr_config_bank (
    input  [7:0]  d,
    input  [7:0]  we,
    output [63:0] q
);
    reg [63:0] r;
    integer i;
    always @* begin
        for (i = 0; i < 8; i = i + 1)
            if (we[i]) r[8 * i +: 8] = d;
    end
    assign q = r;
endmodule
