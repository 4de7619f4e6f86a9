// meestep_fastctl: fast-settle window after a code step.
// When the code the modulator takes differs from the one it took a frame earlier by more than
// STEP LSB, FAST = 3 for N3 frames, then 2 for N2 frames, then 1 for N1 frames, then 0.
// A new step restarts the sequence. FAST changes at a frame start (the first frame that plays
// the new code) and is a registered output.
`default_nettype none

module meestep_fastctl #(
    parameter int STEP = 32,
    parameter int N3   = 16,
    parameter int N2   = 1,
    parameter int N1   = 20
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        step,      // modulator step: code is taken
    input  wire        frame,     // frame start, the clk after step
    input  wire [11:0] code,      // code taken at step
    output logic [1:0] fast
);
    localparam int NT = N3 + N2 + N1;
    localparam int WR = $clog2(NT + 1);

    logic [11:0]   last;          // code taken a frame earlier
    logic          jump;          // the last step exceeded STEP
    logic [WR-1:0] rem, rem_n;    // frames left in the window, this one included
    logic [12:0]   diff;

    always_comb begin
        diff  = (code > last) ? 13'(code - last) : 13'(last - code);
        rem_n = jump ? WR'(NT) : (rem != 0) ? rem - 1'b1 : '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last <= 12'd2048;     // the mid-scale output held during reset
            jump <= 1'b0;
            rem  <= '0;
            fast <= 2'd0;
        end else begin
            if (step) begin
                last <= code;
                jump <= (diff > 13'(STEP));
            end
            if (frame) begin
                jump <= 1'b0;
                rem  <= rem_n;
                if      (rem_n > WR'(N2 + N1)) fast <= 2'd3;
                else if (rem_n > WR'(N1))      fast <= 2'd2;
                else if (rem_n != 0)           fast <= 2'd1;
                else                           fast <= 2'd0;
            end
        end
    end
endmodule

`default_nettype wire
