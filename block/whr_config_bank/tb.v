// Gate-level bench of whr_config_bank (block/flow.py runs it on the routed 6_final.v with
// the cells' Verilog models, their specify delays applied: iverilog -gspecify): every byte
// written once, then 64 writes of random bytes to random words; after each write all 64 bits
// must equal the model, and a write must not disturb the other bytes.  Fixed seed: the same
// vectors on every run.
`timescale 1ns / 1ps
module tb;
    reg  [7:0]  d, we;
    wire [63:0] q;
    reg  [63:0] want;
    integer     seed, i, k, fails;
    // the delays the cells' models apply (their specify paths, iverilog -gspecify): from the
    // enable's rising edge at the port to the last change of q in the write
    real        t0, t_q, dq_min, dq_max;
    integer     n_q;
    whr_config_bank dut (.d(d), .we(we), .q(q));
    always @(q) t_q = $realtime;

    task write(input integer byte_, input [7:0] v);
        begin
            d = v; #2 we[byte_] = 1'b1; t0 = $realtime; #5 we[byte_] = 1'b0;
            if (t_q >= t0) begin
                if (n_q == 0 || t_q - t0 < dq_min) dq_min = t_q - t0;
                if (n_q == 0 || t_q - t0 > dq_max) dq_max = t_q - t0;
                n_q = n_q + 1;
            end
            want[8 * byte_ +: 8] = v;
            #2 d = $random(seed);       // the bus moves on after the enable falls
            #1 if (q !== want) begin
                fails = fails + 1;
                $display("FAIL write %h to byte %0d: q %h, expected %h", v, byte_, q, want);
            end
        end
    endtask

    initial begin
        seed = 1; fails = 0; we = 8'h00; d = 8'h00; n_q = 0; t_q = -1;
        for (i = 0; i < 8; i = i + 1)
            write(i, $random(seed));
        for (i = 0; i < 64; i = i + 1) begin
            k = {$random(seed)} % 8;
            write(k, $random(seed));
        end
        $display("SIM_DELAY we->q %0d %0.4f %0.4f", n_q, dq_min, dq_max);
        $display("SIM_DONE words=%0d fails=%0d seed=1", i + 8, fails);
        $finish;
    end
endmodule
