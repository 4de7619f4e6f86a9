// meestep_logic: the digital half of meestep, a 12-bit voltage-identification DAC.
// CODE -> synchroniser -> MASH 1-2 (one step a frame) -> six-slot PWM masks -> PD, ND;
// a step detector drives FAST. clk = 48 MHz; frame = 6 clk (8 MHz); slot i = clk cycle i.
//
// Timing, in clk rises: the frame counter cnt is the slot that PD/ND show. At the rise that
// opens slot 5 the modulator takes the accepted code and computes Y for the next frame; at the
// rise that opens slot 0 FAST takes its new value. PD, ND and FAST are registered and change on
// clk rise only (the driver cell retimes PD/ND on clk fall).
//
// Reset: rst_n low clears every register at once (modulator, synchroniser, step detector,
// frame counter) and holds PD = ND = 0 and FAST = 0, so VOUT = VREF. Its release is
// synchronised (two flops), so the first frame starts at the third clk rise after rst_n rises.
`default_nettype none

module meestep_logic #(
    parameter int STEP = 32,   // fast-settle: code step threshold, LSB (a step > STEP opens it)
    parameter int N3   = 16,   // frames at FAST = 3; (16, 1, 20) settled best on the ideal network (F8)
    parameter int N2   = 1,    // frames at FAST = 2
    parameter int N1   = 20    // frames at FAST = 1
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [11:0] code,
    output logic       pd,
    output logic       nd,
    output logic [1:0] fast
);
    // reset: asserted at once, released on clk
    logic rs1, rst_i;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {rst_i, rs1} <= 2'b00;
        else        {rst_i, rs1} <= {rs1, 1'b1};
    end

    // frame counter: cnt is the slot on PD/ND; cleared to 5 so the first rise opens slot 0
    logic [2:0] cnt, cnt_n;
    logic       step, frame;
    always_comb begin
        cnt_n = (cnt == 3'd5) ? 3'd0 : cnt + 3'd1;
        step  = (cnt == 3'd4);    // this rise opens slot 5: modulator step
        frame = (cnt == 3'd5);    // this rise opens slot 0: a new frame
    end
    always_ff @(posedge clk or negedge rst_i) begin
        if (!rst_i) cnt <= 3'd5;
        else        cnt <= cnt_n;
    end

    logic [11:0]       acc;
    logic signed [2:0] y;
    logic [5:0]        pmask, nmask;

    meestep_codesync u_sync (.clk(clk), .rst_n(rst_i), .code(code), .acc(acc));

    meestep_mash12 u_mash (.clk(clk), .rst_n(rst_i), .step(step), .code(acc), .y(y));

    meestep_slotmap u_map (.y(y), .pmask(pmask), .nmask(nmask));

    meestep_fastctl #(.STEP(STEP), .N3(N3), .N2(N2), .N1(N1)) u_fast (
        .clk(clk), .rst_n(rst_i), .step(step), .frame(frame), .code(acc), .fast(fast));

    // registered PWM outputs
    always_ff @(posedge clk or negedge rst_i) begin
        if (!rst_i) begin
            pd <= 1'b0;
            nd <= 1'b0;
        end else begin
            pd <= pmask[cnt_n];
            nd <= nmask[cnt_n];
        end
    end
endmodule

`default_nettype wire
