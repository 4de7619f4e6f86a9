// tb_meestep_model: the logic's self-checking bench around the model (model/meestep_model.sv,
// which instantiates rtl/meestep_logic.sv unchanged as u_logic). Run by benches/logic.py.
//
// The reference is written here apart from the RTL and follows the input as the bench drives it,
// so a stimulus may change CODE at any moment (away from a clk rise by at least 4 ps):
//   taking     the code the modulator takes at a step is the latest value that CODE held at two
//              successive clk rises, the later of them at least three rises before the step (two
//              synchroniser flops, then the agreement register); before the synchroniser leaves
//              reset (the first two rises after RST_N rises) CODE counts as 2048, the reset value
//   MASH 1-2   the difference equations of the architecture in real (double) arithmetic
//              (tests/logic/meestep_ref.svh, shared with the RTL's own test in tests/rtl)
//   slots      k = Y + 3 slots high on P and 6 - k on N; an even count centred (slots in the order
//              2, 3, 1, 4, 0, 5), an odd count from slot 0; the first moment of P - N is 3.0 slots
//   FAST       a step of the code taken by more than STEP LSB: 3 for N3 frames, 2 for N2, 1 for
//              N1, then 0; a new step restarts it; a step of STEP or less opens nothing
// Frame by frame it decodes Y from the six PD/ND slots, and compares Y, the P and N masks and
// FAST in each slot with the reference; after each step it peeks at the code the modulator took
// (u_logic.acc) and its state (u_logic.u_mash.w, f2, g2).
//
// Cases: reset at power-up; every code held; full-scale steps; small steps below, at and just
// above the 32-LSB threshold; steps inside a fast window (restarts at FAST = 3, 2 and 1); reset
// asserted in each slot of a frame; CODE bits skewed across the sampling rises (review R2-3).
// One system check on the model's VOUT: after a code is held 20 us, its mean over the next 4 us
// lies within 10 mV of (2/3)*VREF*(1 + code/4096) with VREF = 0.9 V (the model's typical
// built-in values; no +model_params). The bound is loose on purpose: it catches a broken hookup
// (a swapped P/N, a lost gain, a stuck output), not the model's accuracy, which its own bench
// judges.
//
// Each check prints one PASS or FAIL line; the last line is "failures = N", the failed checks.
`timescale 1ps / 1ps
`default_nettype none

module tb_meestep_model;
    localparam int  HALF  = 10416;            // 48 MHz clk (20.832 ns)
    localparam int  E0    = 3;                // rise that opens frame 0 after RST_N rises
    localparam int  RB    = 256;              // ring buffers, rises and frames
    localparam int  STEP  = 32, N3 = 16, N2 = 1, N1 = 20;   // the logic's parameters, as the model sets them
    localparam real VREF  = 0.9;              // the model's built-in reference, V
    localparam int  HOLD_EVERY = 3;           // frames each code is held in the sweep of every code

    logic        clk = 1'b0;
    logic        rst_n;
    logic [11:0] code;
    wire         pd, nd;
    wire  [1:0]  fast;

    meestep_model dut (.clk(clk), .rst_n(rst_n), .code(code), .pd(pd), .nd(nd), .fast(fast));

    always #HALF clk = ~clk;

    // ------------------------------------------------------------------ results
    int nchecks = 0, nfail = 0;
    task automatic result(input string name, input int errs, input string note);
        nchecks++;
        if (errs == 0) $display("PASS %-26s %s", name, note);
        else begin
            nfail++;
            $display("FAIL %-26s %0d errors  %s", name, errs, note);
        end
    endtask

    // ------------------------------------------------------------------ reference: MASH 1-2
`include "meestep_ref.svh"
    int  r_last, r_since;              // code taken at the last step; frames since a step > STEP
    int  n_open = 0, n_restart = 0, n_at_step = 0, n_small = 0;   // coverage of the FAST cases

    task automatic ref_reset();
        mash_reset();
        r_last = 2048;                 // the synchroniser and step detector reset to mid-scale
        r_since = 1000;
    endtask

    // one frame: the code taken c gives Y[n] and the FAST that frame n shows
    task automatic ref_step(input int c, output int y, output int f);
        int d;
        mash_step(c, y);
        d = (c > r_last) ? c - r_last : r_last - c;
        if (d > STEP) begin
            if (r_since < N3 + N2 + N1) n_restart++;
            n_open++;
            r_since = 0;
        end else begin
            if (d == STEP) n_at_step++;
            else if (d > 0) n_small++;
            if (r_since < 1000) r_since++;
        end
        r_last = c;
        f = (r_since < N3) ? 3 : (r_since < N3 + N2) ? 2 : (r_since < N3 + N2 + N1) ? 1 : 0;
    endtask

    // ------------------------------------------------------------------ monitor
    // r counts clk rises since RST_N rose; in[r] is CODE as sampled at rise r; agreed[r] is the
    // latest value CODE held at two successive rises up to rise r.
    int          r = 0;
    bit          live = 1'b0;          // RST_N has risen and the reference follows
    logic [11:0] in_r   [0:RB-1];
    logic [11:0] agreed [0:RB-1];
    int          y_exp  [0:RB-1];
    int          f_exp  [0:RB-1];
    bit          st_due = 1'b0;        // a step happened at the last rise: compare the state
    real         st_w, st_f2, st_g2;

    // error counters (cumulative; each case reports what it added)
    int e_y = 0, e_mask = 0, e_mom = 0, e_fast = 0, e_take = 0, e_state = 0, e_x = 0, e_rst = 0;
    int frames = 0;
    bit y_seen [0:6];

    task automatic release_reset();    // call just after a clk fall
        rst_n = 1'b1;
        r = 0;
        in_r[0] = 12'd2048;
        agreed[0] = 12'd2048;
        ref_reset();
        y_exp[0] = 0;                  // frame 0 plays the reset state
        f_exp[0] = 0;
        st_due = 1'b0;
        live = 1'b1;
    endtask

    int  n_mixed = 0;                  // rises that sampled neither 2047 nor 2048 (R2-3 case)
    bit  mix_watch = 1'b0;
    always @(posedge clk) begin
        if (mix_watch && code !== 12'd2047 && code !== 12'd2048) n_mixed++;
        if (live && rst_n === 1'b1) begin
            int n, c, y, f;
            r++;
            in_r[r % RB] = (r < 3) ? 12'd2048 : code;
            agreed[r % RB] = (in_r[r % RB] === in_r[(r - 1) % RB]) ? in_r[r % RB]
                                                                   : agreed[(r - 1) % RB];
            if (r >= E0 + 5 && (r - E0 + 1) % 6 == 0) begin
                n = (r - E0 + 1) / 6;              // this rise steps the modulator for frame n
                c = agreed[(r - 3) % RB];
                if (dut.u_logic.acc !== 12'(c)) begin   // before this rise's updates
                    if (e_take < 5) $display("  %0t step %0d: the logic takes %0d, reference %0d",
                                             $time, n, dut.u_logic.acc, c);
                    e_take++;
                end
                ref_step(c, y, f);
                y_exp[n % RB] = y;
                f_exp[n % RB] = f;
                st_w = r_w; st_f2 = r_f2; st_g2 = r_g2;
                st_due = 1'b1;
            end
        end
    end

    bit [5:0] pm, nm;
    bit [1:0] fs [0:5];
    int       fr_open = -1;            // the frame whose slot 0 was seen
    always @(negedge clk) begin
        if (live && rst_n === 1'b1) begin
            if ($isunknown(pd) || $isunknown(nd) || $isunknown(fast)) begin
                if (e_x < 5) $display("  %0t: X/Z on an output: pd=%b nd=%b fast=%b", $time, pd, nd, fast);
                e_x++;
            end
            if (st_due) begin
                st_due = 1'b0;
                if (longint'(dut.u_logic.u_mash.w)  != longint'(st_w  * 8192.0) ||
                    longint'(dut.u_logic.u_mash.f2) != longint'(st_f2 * 8192.0) ||
                    longint'(dut.u_logic.u_mash.g2) != longint'(st_g2 * 8192.0)) begin
                    if (e_state < 3)
                        $display("  %0t: w/F2/G2 = %0d/%0d/%0d, reference %0.0f/%0.0f/%0.0f", $time,
                                 dut.u_logic.u_mash.w, dut.u_logic.u_mash.f2, dut.u_logic.u_mash.g2,
                                 st_w * 8192.0, st_f2 * 8192.0, st_g2 * 8192.0);
                    e_state++;
                end
            end
            if (r >= E0) begin
                int s, fr;
                s  = (r - E0) % 6;
                fr = (r - E0) / 6;
                if (s == 0) fr_open = fr;
                pm[s] = pd;
                nm[s] = nd;
                fs[s] = fast;
                if (s == 5 && fr_open == fr) check_frame(fr);
            end
        end
    end

    task automatic check_frame(input int fr);
        int k, num, den, d;
        frames++;
        k = 0;
        for (int i = 0; i < 6; i++) k += pm[i];
        y_seen[k] = 1'b1;
        if (k - 3 != y_exp[fr % RB]) begin
            if (e_y < 5) $display("  %0t frame %0d: Y = %0d, reference %0d", $time, fr, k - 3, y_exp[fr % RB]);
            e_y++;
        end
        if (pm != spec_mask(k) || nm != spec_mask(6 - k)) begin
            if (e_mask < 5) $display("  %0t frame %0d: P slots %b, N slots %b (bit i = slot i)", $time, fr, pm, nm);
            e_mask++;
        end
        // first moment of P - N, slot i centred at i + 0.5: 3.0 slots, and P - N symmetric
        num = 0; den = 0;
        for (int i = 0; i < 6; i++) begin
            d = int'(pm[i]) - int'(nm[i]);
            num += d * (2 * i + 1);
            den += d;
            if (d != int'(pm[5 - i]) - int'(nm[5 - i])) e_mom++;
        end
        if (den != 0 && num != 6 * den) e_mom++;
        for (int i = 0; i < 6; i++)
            if (fs[i] != 2'(f_exp[fr % RB])) begin
                if (e_fast < 5) $display("  %0t frame %0d slot %0d: FAST = %0d, reference %0d",
                                         $time, fr, i, fs[i], f_exp[fr % RB]);
                e_fast++;
            end
    endtask

    // outputs while RST_N is low: 0 at every clk edge
    always @(clk)
        if (rst_n === 1'b0 && (pd !== 1'b0 || nd !== 1'b0 || fast !== 2'd0)) begin
            if (e_rst < 5) $display("  %0t: RST_N low, pd=%b nd=%b fast=%b", $time, pd, nd, fast);
            e_rst++;
        end

    // ------------------------------------------------------------------ stimulus helpers
    int seed = 20261223;               // the one seed of every random choice in this bench

    task automatic frames_wait(input int nf);
        repeat (6 * nf) @(negedge clk);
    endtask

    // a case: its errors are what the counters gained while it ran
    int c_y, c_mask, c_mom, c_fast, c_take, c_state, c_x, c_rst, c_frames;
    task automatic case_start();
        c_y = e_y; c_mask = e_mask; c_mom = e_mom; c_fast = e_fast; c_take = e_take;
        c_state = e_state; c_x = e_x; c_rst = e_rst; c_frames = frames;
    endtask
    task automatic case_end(input string name, input int extra, input string note);
        int nf;
        nf = frames - c_frames;
        result(name, (e_y - c_y) + (e_mask - c_mask) + (e_mom - c_mom) + (e_fast - c_fast) +
                     (e_take - c_take) + (e_state - c_state) + (e_x - c_x) + (e_rst - c_rst) +
                     extra + (nf == 0),
               $sformatf("%0d frames; errors Y %0d masks %0d moment %0d FAST %0d taken %0d state %0d X %0d reset %0d%s",
                         nf, e_y - c_y, e_mask - c_mask, e_mom - c_mom, e_fast - c_fast,
                         e_take - c_take, e_state - c_state, e_x - c_x, e_rst - c_rst, note));
    endtask

    // assert RST_N mid_ps after a clk rise, hold it low for low_clk falls, release after a fall
    task automatic reset_pulse(input int mid_ps, input int low_clk);
        @(posedge clk);
        #(mid_ps);
        rst_n = 1'b0;
        live = 1'b0;
        #1;
        if (pd !== 1'b0 || nd !== 1'b0 || fast !== 2'd0) begin
            if (e_rst < 5) $display("  %0t: 1 ps after RST_N fell pd=%b nd=%b fast=%b", $time, pd, nd, fast);
            e_rst++;
        end
        repeat (low_clk) begin
            @(negedge clk);
            #(HALF / 2);
            code = code ^ 12'hA5A;     // the input moves during reset
        end
        @(negedge clk);
        #100;
        release_reset();
    endtask

    // change CODE from its value to b one bit at a time, 1-2 clk apart, some changes 4 ps before
    // or after a sampling rise (a metastable flop resolves either way)
    task automatic skew_change(input logic [11:0] b);
        int bits [0:11];
        int nb = 0, j, tmp;
        for (int i = 0; i < 12; i++) if (code[i] != b[i]) bits[nb++] = i;
        for (int i = nb - 1; i > 0; i--) begin      // a random order
            j = $unsigned($random(seed)) % (i + 1);
            tmp = bits[i]; bits[i] = bits[j]; bits[j] = tmp;
        end
        @(posedge clk);
        #(8 + $unsigned($random(seed)) % (2 * HALF - 16));
        for (int i = 0; i < nb; i++) begin
            if (i > 0) begin
                if ($unsigned($random(seed)) % 2) begin
                    @(posedge clk);
                    if ($unsigned($random(seed)) % 2) @(posedge clk);
                    if ($unsigned($random(seed)) % 2) #(4);
                    else #(2 * HALF - 4);
                end else
                    #(2 * HALF + $unsigned($random(seed)) % (2 * HALF - 8));
            end
            code[bits[i]] = b[bits[i]];
        end
    endtask

    // change CODE to b with each changing bit at its own moment within +-8 ns of the next clk
    // rise (4 ps before or after it for some), all of them across that one rise
    task automatic skew_across(input logic [11:0] b);
        int t [0:11];
        int ord [0:11];
        int now = 0, tmp;
        @(negedge clk);
        #(HALF - 8000);                // 8 ns before the rise
        for (int i = 0; i < 12; i++) begin
            ord[i] = i;
            case ($unsigned($random(seed)) % 4)
                0:       t[i] = 8000 - 4;          // 4 ps before the rise
                1:       t[i] = 8000 + 4;          // 4 ps after it
                default: t[i] = $unsigned($random(seed)) % 16001;
            endcase
            if (t[i] > 7996 && t[i] < 8004) t[i] = (t[i] < 8000) ? 7996 : 8004;
        end
        for (int i = 1; i < 12; i++)   // the bits in the order of their moments
            for (int j = i; j > 0 && t[ord[j]] < t[ord[j - 1]]; j--) begin
                tmp = ord[j]; ord[j] = ord[j - 1]; ord[j - 1] = tmp;
            end
        for (int i = 0; i < 12; i++) begin
            #(t[ord[i]] - now);
            now = t[ord[i]];
            code[ord[i]] = b[ord[i]];
        end
    endtask

    // ------------------------------------------------------------------ VOUT
    real vs_sum;
    int  vs_n, vs_nan;
    bit  vs_on = 1'b0;
    always @(dut.sampled)              // the model's VOUT after its update at each clk rise
        if (vs_on) begin
            if (dut.vout != dut.vout) vs_nan++;
            else begin
                vs_sum += dut.vout;
                vs_n++;
            end
        end

    task automatic vout_hold(input int c);
        real m, ideal;
        code = 12'(c);
        repeat (960) @(negedge clk);   // 20 us
        vs_sum = 0.0; vs_n = 0; vs_nan = 0;
        vs_on = 1'b1;
        repeat (192) @(negedge clk);   // 4 us
        vs_on = 1'b0;
        ideal = (2.0 / 3.0) * VREF * (1.0 + c / 4096.0);
        m = (vs_n > 0) ? vs_sum / vs_n : 0.0;
        result($sformatf("vout_%0d", c), (vs_nan > 0 || vs_n != 192 || m - ideal > 0.010 || ideal - m > 0.010),
               $sformatf("mean VOUT %.4f V over 4 us after 20 us, ideal %.4f V, %0d samples, %0d NaN",
                         m, ideal, vs_n, vs_nan));
    endtask

    // ------------------------------------------------------------------ the cases
    initial begin
        int o0, r0, a0, s0, missing;
        for (int i = 0; i < 7; i++) y_seen[i] = 1'b0;
        if (dut.u_logic.STEP != STEP || dut.u_logic.N3 != N3 || dut.u_logic.N2 != N2 ||
            dut.u_logic.N1 != N1)
            result("parameters", 1, "the logic's STEP, N3, N2, N1 are not the bench's");

        // power-up: inputs unknown, then driven, reset asserted; outputs 0 while it is low
        rst_n = 1'bx;
        code  = 12'bx;
        #(HALF / 2);
        code  = 12'd2048;
        case_start();
        reset_pulse(3000, 6);
        frames_wait(4);
        case_end("reset_power_up", 0, "");

        // every code, ascending, HOLD_EVERY frames each, changed just after a fall
        case_start();
        for (int c = 0; c < 4096; c++) begin
            code = 12'(c);
            frames_wait(HOLD_EVERY);
        end
        case_end("every_code", 0, "");

        // full-scale steps and holds
        case_start();
        o0 = n_open;
        for (int i = 0; i < 6; i++) begin
            code = (i % 2) ? 12'd4095 : 12'd0;     // from 4095, where every_code ends
            frames_wait(30 + 7 * i);
        end
        case_end("full_scale_steps", (n_open - o0 < 6),
                 $sformatf("; %0d fast windows opened", n_open - o0));

        // small steps: 1, 31 and 32 LSB (no window), then 33 (a window), at both signs
        case_start();
        code = 12'd2048;
        frames_wait(50);               // the window of the last step shuts
        o0 = n_open; a0 = n_at_step; s0 = n_small;
        foreach_small(1);
        foreach_small(31);
        foreach_small(32);
        case_end("small_steps_no_fast", (n_open != o0) + (n_at_step - a0 < 4) + (n_small - s0 < 8),
                 $sformatf("; %0d steps of 32, %0d of 1-31 LSB, %0d windows opened",
                           n_at_step - a0, n_small - s0, n_open - o0));
        case_start();
        o0 = n_open;
        foreach_small(33);
        case_end("small_steps_33", (n_open - o0 != 4),
                 $sformatf("; %0d windows opened by four steps of 33", n_open - o0));

        // steps inside a fast window: restarts at FAST = 3, at the FAST = 2 frame, at FAST = 1
        case_start();
        r0 = n_restart;
        code = 12'd1536;
        frames_wait(45);
        code = 12'd2560;  frames_wait(8);                 // FAST = 3
        code = 12'd1536;  frames_wait(N3);                // the FAST = 2 frame
        code = 12'd2560;  frames_wait(N3 + N2 + 5);       // FAST = 1
        code = 12'd1600;  frames_wait(3);                 // 960 LSB inside the window again
        code = 12'd1640;  frames_wait(60);                // 40 LSB: a restart by a small step
        for (int i = 0; i < 60; i++) begin                // a ramp of 20 LSB a frame: no window
            code = 12'(1640 + 20 * i);
            frames_wait(1);
        end
        case_end("fast_restart", (n_restart - r0 < 5),
                 $sformatf("; %0d restarts inside a window", n_restart - r0));

        // reset asserted in each slot of a frame, at a random point of the slot, in a fast window
        // with the modulator away from its reset state
        case_start();
        for (int i = 0; i < 6; i++) begin
            code = (i % 2) ? 12'd3000 : 12'd700;
            frames_wait(5 + i);
            repeat (i) @(posedge clk);
            reset_pulse(8 + $unsigned($random(seed)) % (2 * HALF - 16), 2 + i);
            code = (i % 2) ? 12'd1200 : 12'd3900;
            frames_wait(12);
        end
        case_end("reset_mid_frame", 0, "");

        // CODE bits skewed across a sampling rise (review R2-3): 2047 <-> 2048, every bit
        // changes within +-8 ns of one rise, so that rise samples a mixture (4095, 0 or others)
        // that CODE never held at two rises; it must never be taken, so FAST never rises (a
        // step of 1 LSB) and Y follows 2047 and 2048 only
        case_start();
        code = 12'd2047;
        frames_wait(45);
        o0 = n_open;
        mix_watch = 1'b1;
        for (int t = 0; t < 120; t++) begin
            skew_across((t % 2) ? 12'd2047 : 12'd2048);
            frames_wait(1 + t % 3);
            repeat ($unsigned($random(seed)) % 6) @(negedge clk);   // the skewed rise in any slot
        end
        mix_watch = 1'b0;
        case_end("skew_2047_2048", (n_open != o0) + (n_mixed < 60),
                 $sformatf("; %0d rises sampled a mixture of the two codes; %0d fast windows opened",
                           n_mixed, n_open - o0));
        // bits changed one at a time 1-2 clk apart: a value held at two rises on the way is a
        // code the input really held and is taken; the reference follows it
        case_start();
        for (int t = 0; t < 80; t++) begin
            skew_change((t % 2) ? ~code : 12'($unsigned($random(seed))));
            frames_wait(t % 4);
        end
        case_end("skew_random", 0, "");

        // system check on VOUT: a few codes held 20 us (their frames are checked as a case too)
        case_start();
        foreach_vout();
        case_end("vout_holds", 0, "");

        missing = 0;
        for (int i = 0; i < 7; i++) if (!y_seen[i]) missing++;
        result("y_values", missing, $sformatf("%0d of the 7 values of Y seen", 7 - missing));
        result("frames_checked", (frames < 10000),
               $sformatf("%0d frames checked in all", frames));
        $display("checks = %0d", nchecks);
        $display("failures = %0d", nfail);
        $finish(0);
    end

    // +d, -d, -d, +d about 2048, 12 frames each
    task automatic foreach_small(input int d);
        code = 12'(2048 + d); frames_wait(12);
        code = 12'd2048;      frames_wait(12);
        code = 12'(2048 - d); frames_wait(12);
        code = 12'd2048;      frames_wait(12);
    endtask

    task automatic foreach_vout();
        int codes [0:4] = '{0, 1208, 2048, 2888, 4095};
        for (int i = 0; i < 5; i++) vout_hold(codes[i]);
    endtask
endmodule

`default_nettype wire
