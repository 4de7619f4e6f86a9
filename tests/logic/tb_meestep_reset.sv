// tb_meestep_reset: the reset test in Icarus, on the model (model/meestep_model.sv, with the
// logic RTL inside). Run by benches/logic.py.
//
// Icarus starts every register at X, as flops power up in an unknown state. Two models run side
// by side from power-up, CLK running and CODE driven from time 0:
//   late    RST_N high at power-up (every flop stays X), asserted some 13 clk periods after power-up, held
//           8 periods, released
//   early   RST_N low from 1 ps after power-up, held 12 periods, released
// After each release the models run 300 frames with CODE changes (steps over and under the
// 32-LSB threshold, fixed seed). 2 ps after every clk edge the bench samples PD, ND, FAST and the
// model's VOUT:
//   after the release   a sample at which any of PD, ND, FAST is X or Z, or VOUT is NaN or
//                       infinite, counts one
//   while RST_N is low  a sample at which PD, ND or FAST is anything but 0 counts one (the reset
//                       must make them known and hold them at 0)
// The last line is "reset_unknown = N", the sum of both counts over both models.
`timescale 1ps / 1ps
`default_nettype none

module tb_meestep_reset;
    localparam int HALF   = 10416;        // 48 MHz clk
    localparam int FRAMES = 300;          // frames run after each release

    logic        clk = 1'b0;
    logic        rst_a = 1'b1, rst_b;     // late and early reset
    logic [11:0] code = 12'd1000;         // driven from time 0
    wire         pd_a, nd_a, pd_b, nd_b;
    wire  [1:0]  fast_a, fast_b;

    meestep_model u_late  (.clk(clk), .rst_n(rst_a), .code(code), .pd(pd_a), .nd(nd_a), .fast(fast_a));
    meestep_model u_early (.clk(clk), .rst_n(rst_b), .code(code), .pd(pd_b), .nd(nd_b), .fast(fast_b));

    always #HALF clk = ~clk;

    // the samples
    bit on_a = 1'b0, on_b = 1'b0;         // the model's RST_N has been released
    int unk_a = 0, unk_b = 0, held_a = 0, held_b = 0, n_a = 0, n_b = 0, low_a = 0, low_b = 0;

    // ($isunknown is called on each output alone: Icarus 13.0 returned 1 for a concatenation of
    // known nets in a trial here)
    function automatic bit bad_real(input real v);
        return (v != v) || (v > 1.0e30) || (v < -1.0e30);
    endfunction

    always @(clk) begin
        #2;
        if (on_a) begin
            n_a++;
            if ($isunknown(pd_a) || $isunknown(nd_a) || $isunknown(fast_a) || bad_real(u_late.vout)) begin
                if (unk_a < 5) $display("  late: %0t pd=%b nd=%b fast=%b vout=%g", $time,
                                        pd_a, nd_a, fast_a, u_late.vout);
                unk_a++;
            end
        end else if (rst_a === 1'b0) begin
            low_a++;
            if ({pd_a, nd_a, fast_a} !== 4'b0000) held_a++;
        end
        if (on_b) begin
            n_b++;
            if ($isunknown(pd_b) || $isunknown(nd_b) || $isunknown(fast_b) || bad_real(u_early.vout)) begin
                if (unk_b < 5) $display("  early: %0t pd=%b nd=%b fast=%b vout=%g", $time,
                                        pd_b, nd_b, fast_b, u_early.vout);
                unk_b++;
            end
        end else if (rst_b === 1'b0) begin
            low_b++;
            if ({pd_b, nd_b, fast_b} !== 4'b0000) held_b++;
        end
    end

    int seed = 20261223;                  // fixed seed of the CODE sequence

    // CODE changes for a model's run: a new code every 6-25 frames, now a step of 40-4095 LSB
    // (a fast window), now one of 1-32 (none)
    task automatic codes(input int nframes);
        int left, d;
        left = nframes;
        while (left > 0) begin
            if ($unsigned($random(seed)) % 2) code = 12'($unsigned($random(seed)));
            else begin
                d = 1 + $unsigned($random(seed)) % 32;
                code = (code > 12'd2048) ? code - 12'(d) : code + 12'(d);
            end
            d = 6 + $unsigned($random(seed)) % 20;
            if (d > left) d = left;
            repeat (6 * d) @(negedge clk);
            left -= d;
        end
    endtask

    initial begin
        // early: RST_N low from 1 ps (after every process waits: its fall is an edge)
        rst_b = 1'bx;
        #1 rst_b = 1'b0;
        repeat (12) @(negedge clk);
        #100 rst_b = 1'b1;
        on_b = 1'b1;
        $display("  early: before the release at %0t, pd=%b nd=%b fast=%b", $time, pd_b, nd_b, fast_b);
        // late: it has run unreset since power-up (its flops X); reset 7 ns after a rise
        $display("  late: unreset at %0t, pd=%b nd=%b fast=%b", $time, pd_a, nd_a, fast_a);
        @(posedge clk);
        #7000 rst_a = 1'b0;
        repeat (8) @(negedge clk);
        #100 rst_a = 1'b1;
        on_a = 1'b1;
        codes(FRAMES);
        $display("late:  %0d samples while RST_N low, %0d not 0; %0d samples after the release, %0d unknown",
                 low_a, held_a, n_a, unk_a);
        $display("early: %0d samples while RST_N low, %0d not 0; %0d samples after the release, %0d unknown",
                 low_b, held_b, n_b, unk_b);
        if (low_a == 0 || low_b == 0 || n_a < 2 * 6 * FRAMES - 2 || n_b < 2 * 6 * FRAMES - 2) begin
            $display("  too few samples: the test did not run as written");
            $fatal(1, "tb_meestep_reset: too few samples");
        end
        $display("reset_unknown = %0d", unk_a + unk_b + held_a + held_b);
        $finish(0);
    end
endmodule

`default_nettype wire
