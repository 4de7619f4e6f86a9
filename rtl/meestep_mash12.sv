// meestep_mash12: the MASH 1-2 noise shaper, one step a frame (8 MHz).
//
// Difference equations, n = frame; the stage-2 integrators delay by one frame:
//   X[n]  = 7*(CODE - 2048)                       (units of 1/8192 level; F = 1.75 of +-3)
//   stage 1  w[n]  = w[n-1] + X[n] - C1[n-1]
//            C1[n] = clamp(round(w[n] + a*F2[n]), -2, 2)      E1[n] = C1[n] - w[n]
//   stage 2  F2[n] = F2[n-1] + I[n-1] - C2[n-1]               I[n]  = -E1[n]
//            G2[n] = G2[n-1] + F2[n-1] - 2*C2[n-1]            C2[n] = +1/2 if G2[n] >= 0 else -1/2
//   output   Y[n]  = C1[n-2] + C2[n] - C2[n-1]                (Y in -3..3)
// a = 1/4: the local feedback around the second stage's first integrator.
//
// Fixed point: w, F2, G2 and X in units of 1/8192 level (Q13). The quantiser input
// v = w + F2/4 is formed exactly in units of 1/32768 level (Q15) as 4*w + F2, so the a = 1/4
// shift drops no bits. round() is floor(v + 1/2): ties round up (towards +inf).
// C2 is kept as one bit c2 (1: +1/2, 0: -1/2); C2[n] - C2[n-1] is then c2[n] - c2[n-1].
//
// Widths: over every code, the extreme codes, 0<->4095 square waves and random full-scale
// steps the test bench sees |w| <= 2.54, |F2| <= 2.08, |G2| <= 3.54, |w + F2/4| <= 2.58
// levels, and 600 000 frames of random full-scale steps on the same equations reached 2.66,
// 2.40, 4.82 and 2.62. Each register is one bit wider than that range needs (a spare bit,
// which the bench checks stays unused): w +-8 levels (17 b), F2 +-8 (17 b), G2 +-16 (18 b);
// v needs no clamp of its own, as 4*w + F2 fits WW + 3 bits whatever w and F2 hold.
`default_nettype none

module meestep_mash12 #(
    parameter int WW = 17,   // w:  Q13, |w|  < 4 levels needed, one spare bit
    parameter int WF = 17,   // F2: Q13, |F2| < 4 levels needed, one spare bit
    parameter int WG = 18    // G2: Q13, |G2| < 8 levels needed, one spare bit
) (
    input  wire              clk,
    input  wire              rst_n,
    input  wire              step,   // one clk pulse a frame: take code, update the state
    input  wire       [11:0] code,   // accepted code
    output logic signed [2:0] y      // Y[n], -3..3, held for the frame
);
    localparam int ONE = 8192;                   // one level in Q13
    localparam int WV  = WW + 3;                 // 4*w + F2 in Q15 without overflow

    // state
    logic signed [WW-1:0] w;                     // w[n-1]
    logic signed [WF-1:0] f2;                    // F2[n-1]
    logic signed [WG-1:0] g2;                    // G2[n-1]
    logic signed [2:0]    c1_1, c1_2;            // C1[n-1], C1[n-2] in levels
    logic                 c2;                    // C2[n-1]: 1 = +1/2, 0 = -1/2

    // next state (combinational)
    logic signed [WW-1:0] x, c1q, w_n, i_1;
    logic signed [WF-1:0] c2q, f2_n;
    logic signed [WG-1:0] g2_n;
    logic signed [WV-1:0] v, vr;
    logic signed [WV-16:0] q;                    // round(v) in levels, before the clamp
    logic signed [2:0]    c1_n;
    logic                 c2_n;

    always_comb begin
        x    = WW'(7 * ($signed({1'b0, code}) - 2048));
        c1q  = WW'(c1_1) * WW'(ONE);                         // C1[n-1] in Q13
        c2q  = c2 ? WF'(ONE / 2) : -WF'(ONE / 2);            // C2[n-1] in Q13
        i_1  = w - c1q;                                      // I[n-1] = w[n-1] - C1[n-1]

        w_n  = w + x - c1q;
        f2_n = f2 + WF'(i_1) - c2q;
        g2_n = g2 + WG'(f2) - 2 * WG'(c2q);
        c2_n = (g2_n >= 0);

        v    = (WV'(w_n) <<< 2) + WV'(f2_n);                 // (w + F2/4) in Q15
        vr   = v + WV'(ONE * 2);                             // + 1/2 level (16384 in Q15)
        q    = vr >>> 15;                                    // floor
        if      (q >  2) c1_n =  3'sd2;
        else if (q < -2) c1_n = -3'sd2;
        else             c1_n = 3'(q);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w    <= '0;
            f2   <= '0;
            g2   <= '0;
            c1_1 <= '0;
            c1_2 <= '0;
            c2   <= 1'b1;            // C2 = +1/2, as G2 = 0 gives
            y    <= '0;
        end else if (step) begin
            w    <= w_n;
            f2   <= f2_n;
            g2   <= g2_n;
            c1_1 <= c1_n;
            c1_2 <= c1_1;
            c2   <= c2_n;
            // Y[n] = C1[n-2] + C2[n] - C2[n-1]
            y    <= c1_2 + $signed({2'b00, c2_n}) - $signed({2'b00, c2});
        end
    end
endmodule

`default_nettype wire
