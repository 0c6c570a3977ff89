`timescale 1ns / 1ps
// Vector bench of pilar_block, run once on the RTL and once on the routed netlist (both with
// lib/pilar.v); pilar.signoff.block gls compares the two traces line by line.
// Stated vector set: NVEC cycles of 10 ns (g high for the first 5 ns: latches transparent), the
// inputs d and a from a 32-bit LFSR with seed 32'h1ACE_B00C, changed 1 ns after g falls. The
// first 4 cycles set every C-element (a = 000, then 111) so that no output starts unknown.
// Every output is printed at 4 ns (g high) and 9 ns (g low) of each cycle.
module pilar_block_tb;
    parameter NVEC = 256;
    reg g = 0;
    reg [7:0] d = 0;
    reg [2:0] a = 0;
    wire [7:0] q;
    wire perr, qp_n, x01, xn23, ok, eq, gt;
    wire [4:0] sum, vote;
    wire [1:0] id;
    pilar_block dut (.g(g), .d(d), .a(a), .q(q), .perr(perr), .sum(sum), .vote(vote),
                     .qp_n(qp_n), .x01(x01), .xn23(xn23), .ok(ok), .eq(eq), .gt(gt), .id(id));
    reg [31:0] lfsr = 32'h1ACE_B00C;
    integer i, k, f;
    task show(input integer n, input integer phase);
        $fdisplay(f, "%0d %0d g=%b d=%b a=%b q=%b perr=%b sum=%b vote=%b qp_n=%b x01=%b xn23=%b ok=%b eq=%b gt=%b id=%b",
                  n, phase, g, d, a, q, perr, sum, vote, qp_n, x01, xn23, ok, eq, gt, id);
    endtask
    initial begin
        f = $fopen("trace.txt", "w");
        for (i = 0; i < NVEC; i = i + 1) begin
            if (i < 2) a = 3'b000;
            else if (i < 4) a = 3'b111;
            g = 1;
            #4 show(i, 0);
            #1 g = 0;
            #1 begin
                for (k = 0; k < 11; k = k + 1)
                    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
                d = lfsr[7:0];
                if (i >= 3) a = lfsr[10:8];
            end
            #3 show(i, 1);
            #1;
        end
        $fclose(f);
        $finish;
    end
endmodule
