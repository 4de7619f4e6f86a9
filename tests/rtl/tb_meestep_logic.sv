// tb_meestep_logic: self-checking Icarus bench for rtl/meestep_logic.sv.
//
// The reference is the difference equations of the MASH 1-2 written apart from the RTL, in real
// (double) arithmetic (tests/logic/meestep_ref.svh, shared with the logic bench around the
// model). The bench reads the DUT from its ports: it decodes Y from the six PD/ND slots of each frame and compares it
// and FAST with the reference. It peeks inside the DUT only to compare the modulator's state
// registers (w, F2, G2) with the reference after every step and to watch the accepted code.
//
// Checks (each counts one pass or one fail):
//   reset      outputs 0 (never X) from reset at time 0 with X inputs; PD = ND = FAST = 0 at
//              once and all through a reset asserted mid-frame; no X or Z on any output after
//   y_*        Y and the modulator state against the reference: every code, the extreme codes,
//              0<->4095 square waves, random full-scale steps; the state ranges fit the RTL
//              widths with the spare bit unused
//   mean       the mean of Y over a long hold equals X (the noise shaper has no DC error)
//   slots      PD/ND are the specified masks; the first moment of P - N is 3.0 slots for
//              every Y and P - N is symmetric; all seven Y occur
//   fast       FAST = 3 (16 frames), 2 (1), 1 (20), 0 after a step > 32 LSB, restarted by a new
//              step, and never on a step of 32
//   sync       CODE bits skewed across sampling edges (2047 <-> 2048 and others, changes
//              1-2 clk apart): the accepted code is never a value the input did not hold at two
//              successive sampling edges, and it settles to the final code
// The last line printed is "N passed, N failed"; tests/rtl/run exits non-zero on any failure.
`timescale 1ps / 1ps
`default_nettype none

module tb_meestep_logic;
    localparam int  HALF   = 10416;           // 48 MHz clk (20.832 ns)
    localparam int  E0     = 3;               // first frame start: 3rd rise after release
    localparam int  MAXF   = 70000;           // frames a sequence may hold
    localparam int  STEP   = 32, N3 = 16, N2 = 1, N1 = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [11:0] code;
    wire         pd, nd;
    wire  [1:0]  fast;

    meestep_logic dut (.clk(clk), .rst_n(rst_n), .code(code), .pd(pd), .nd(nd), .fast(fast));

    always #HALF clk = ~clk;

    int npass = 0, nfail = 0;
    task automatic result(input string name, input int errs, input string note);
        if (errs == 0) begin
            npass++;
            $display("PASS %-22s %s", name, note);
        end else begin
            nfail++;
            $display("FAIL %-22s %0d errors  %s", name, errs, note);
        end
    endtask

    // ------------------------------------------------------------------ reference model
`include "meestep_ref.svh"
    real max_w, max_f2, max_g2, max_v;
    int  r_last_code, r_step_frame, r_n;

    task automatic ref_reset();
        mash_reset();
        r_last_code = 2048;           // the output held during reset is mid-scale
        r_step_frame = -1000;
        r_n = 0;
    endtask

    function automatic real rabs(input real a);
        return (a < 0.0) ? -a : a;
    endfunction

    // One frame of the difference equations; returns Y[n]. Also the FAST the frame must show.
    task automatic ref_step(input int c, output int y, output int f);
        r_n++;
        mash_step(c, y);
        if (rabs(r_w)  > max_w)  max_w  = rabs(r_w);
        if (rabs(r_f2) > max_f2) max_f2 = rabs(r_f2);
        if (rabs(r_g2) > max_g2) max_g2 = rabs(r_g2);
        if (rabs(r_w + 0.25 * r_f2) > max_v) max_v = rabs(r_w + 0.25 * r_f2);
        // fast-settle: frames since the last step of more than STEP LSB
        if ((c - r_last_code > STEP) || (r_last_code - c > STEP)) r_step_frame = r_n;
        r_last_code = c;
        if      (r_n - r_step_frame < N3)           f = 3;
        else if (r_n - r_step_frame < N3 + N2)      f = 2;
        else if (r_n - r_step_frame < N3 + N2 + N1) f = 1;
        else                                        f = 0;
    endtask

    // ------------------------------------------------------------------ clocking
    int ec = -1000;                    // clk rises since the last reset release
    always @(posedge clk) ec <= ec + 1;

    task automatic at_rise(input int e);      // wait to just after rise e
        while (ec < e) begin
            @(posedge clk);
            #1;
        end
    endtask

    // ------------------------------------------------------------------ output monitors
    int xz_errs = 0;
    bit watch_x = 1'b0;
    always @(negedge clk)
        if (watch_x && ($isunknown(pd) || $isunknown(nd) || $isunknown(fast))) begin
            if (xz_errs < 5) $display("  X/Z on an output at %0t: pd=%b nd=%b fast=%b",
                                      $time, pd, nd, fast);
            xz_errs++;
        end

    // expected per frame, filled by the stimulus before the frame plays
    int  y_exp [0:MAXF];
    int  f_exp [0:MAXF];
    int  nframes = 0;                  // frames of the running sequence to check
    bit  checking = 1'b0;
    int  y_errs, f_errs, slot_errs, mom_errs, st_errs;
    int  frames_seen;
    bit  y_seen [0:6];
    int  y_sum;                        // sum of decoded Y (mean check)
    int  y_sum_from;                   // first frame of the sum

    bit [5:0] pm, nm;
    bit [1:0] fs [0:5];
    int e, s, fr, k, d, num, den;
    always @(negedge clk) begin
        e = ec;
        if (checking && e >= E0) begin
            s  = (e - E0) % 6;
            fr = (e - E0) / 6;
            pm[s] = pd;
            nm[s] = nd;
            fs[s] = fast;
            if (s == 5 && fr <= nframes) begin
                frames_seen++;
                k = 0;
                for (int i = 0; i < 6; i++) k += pm[i];
                if (pm != spec_mask(k) || nm != spec_mask(6 - k)) begin
                    if (slot_errs < 5)
                        $display("  frame %0d: pd slots %b nd slots %b (bit i = slot i)", fr, pm, nm);
                    slot_errs++;
                end
                // first moment of P - N, in slots, slot i centred at i + 0.5
                num = 0; den = 0;
                for (int i = 0; i < 6; i++) begin
                    d = int'(pm[i]) - int'(nm[i]);
                    num += d * (2 * i + 1);        // twice the moment
                    den += d;
                    if (d != int'(pm[5 - i]) - int'(nm[5 - i])) mom_errs++;
                end
                if (den != 0 && num != 6 * den) mom_errs++;   // moment = num / (2 den) = 3.0
                if (den == 0 && (pm ^ nm) != 0) mom_errs++;
                y_seen[k] = 1'b1;
                if (k - 3 != y_exp[fr]) begin
                    if (y_errs < 5) $display("  frame %0d: Y = %0d, reference %0d", fr, k - 3, y_exp[fr]);
                    y_errs++;
                end
                if (fr >= y_sum_from) y_sum += k - 3;
                for (int i = 0; i < 6; i++)
                    if (fs[i] != f_exp[fr]) begin
                        if (f_errs < 5) $display("  frame %0d slot %0d: FAST = %0d, expected %0d",
                                                 fr, i, fs[i], f_exp[fr]);
                        f_errs++;
                    end
            end
        end
    end

    // ------------------------------------------------------------------ reset
    int rst_errs = 0;
    task automatic do_reset(input int mid_ps);
        // assert reset asynchronously mid_ps after a clk rise, check at once and while low
        @(posedge clk);
        #(mid_ps);
        rst_n = 1'b0;
        #1;
        if (pd !== 1'b0 || nd !== 1'b0 || fast !== 2'd0) begin
            $display("  reset at %0t: pd=%b nd=%b fast=%b 1 ps after rst_n fell", $time, pd, nd, fast);
            rst_errs++;
        end
        repeat (5) begin
            @(negedge clk);
            code = code ^ 12'hA5A;     // inputs move during reset
            if (pd !== 1'b0 || nd !== 1'b0 || fast !== 2'd0) rst_errs++;
        end
        @(negedge clk);
        rst_n = 1'b1;
        ec = 0;
        ref_reset();
    endtask

    // ------------------------------------------------------------------ sequence runner
    // codes[n-1] is taken at modulator step n (the rise E0 + 6n - 1); it is driven just after
    // the previous step, so it is accepted (four rises) in time and held until after its step.
    int seq [0:MAXF];
    int seq_len;
    real r_w_prev, r_f2_prev, r_g2_prev;
    int  slot_err_total = 0, mom_err_total = 0, fast_err_total = 0, width_errs = 0;
    real max_all [0:3] = '{0.0, 0.0, 0.0, 0.0};
    // the largest magnitude each register may reach with its spare bit unused, in levels
    real w_lim, f2_lim, g2_lim;

    task automatic run_seq(input string name, input int sum_from, input bit state_chk);
        int y, f, sterr;
        max_w = 0.0; max_f2 = 0.0; max_g2 = 0.0; max_v = 0.0;
        do_reset(3000 + 1000 * (seq_len % 7));
        y_errs = 0; f_errs = 0; slot_errs = 0; mom_errs = 0; sterr = 0;
        frames_seen = 0; y_sum = 0; y_sum_from = sum_from;
        y_exp[0] = 0; f_exp[0] = 0;       // frame 0 plays the reset state
        nframes = seq_len;
        checking = 1'b1;
        for (int n = 1; n <= seq_len; n++) begin
            at_rise(E0 + 6 * (n - 1) - 1);
            #(HALF);                        // drive at the falling edge
            code = 12'(seq[n - 1]);
            ref_step(seq[n - 1], y, f);
            y_exp[n] = y;
            f_exp[n] = f;
            if (state_chk && n > 1) begin
                // state of step n-1, compared with the RTL's registers (Q13)
                if (longint'(dut.u_mash.w)  != longint'(r_w_prev  * 8192.0) ||
                    longint'(dut.u_mash.f2) != longint'(r_f2_prev * 8192.0) ||
                    longint'(dut.u_mash.g2) != longint'(r_g2_prev * 8192.0)) begin
                    if (sterr < 3)
                        $display("  step %0d: RTL w/F2/G2 = %0d/%0d/%0d, reference %0.0f/%0.0f/%0.0f",
                                 n - 1, dut.u_mash.w, dut.u_mash.f2, dut.u_mash.g2,
                                 r_w_prev * 8192.0, r_f2_prev * 8192.0, r_g2_prev * 8192.0);
                    sterr++;
                end
            end
            r_w_prev = r_w; r_f2_prev = r_f2; r_g2_prev = r_g2;
        end
        at_rise(E0 + 6 * seq_len + 6);
        @(negedge clk); #1;
        checking = 1'b0;
        if (frames_seen != seq_len + 1) begin
            $display("  %s: %0d frames checked of %0d", name, frames_seen, seq_len + 1);
            y_errs++;
        end
        result({"y_", name}, y_errs + sterr,
               $sformatf("%0d frames; max |w| %.3f |F2| %.3f |G2| %.3f |w+F2/4| %.3f",
                         seq_len, max_w, max_f2, max_g2, max_v));
        slot_err_total += slot_errs;
        mom_err_total  += mom_errs;
        fast_err_total += f_errs;
        if (max_w  > w_lim  || max_f2 > f2_lim || max_g2 > g2_lim) width_errs++;
        if (max_w  > max_all[0]) max_all[0] = max_w;
        if (max_f2 > max_all[1]) max_all[1] = max_f2;
        if (max_g2 > max_all[2]) max_all[2] = max_g2;
        if (max_v  > max_all[3]) max_all[3] = max_v;
    endtask


    // ------------------------------------------------------------------ synchroniser check
    bit legal [0:4095];                // values the input held at two successive rises
    logic [11:0] samp_prev;
    bit sync_watch = 1'b0;
    int sync_errs = 0, sync_inter = 0;
    logic [11:0] acc_last, tr_a, tr_b;
    bit tr_inter;

    always @(posedge clk) begin
        if (sync_watch) begin
            if (code === samp_prev) legal[code] = 1'b1;
            samp_prev = code;
        end
    end
    always @(negedge clk) begin
        if (sync_watch && dut.u_sync.acc !== acc_last) begin
            if (!legal[dut.u_sync.acc]) begin
                if (sync_errs < 5) $display("  accepted %0d at %0t, never held at two rises",
                                            dut.u_sync.acc, $time);
                sync_errs++;
            end
            acc_last = dut.u_sync.acc;
            if (acc_last != tr_a && acc_last != tr_b) tr_inter = 1'b1;
        end
    end

    int seed = 20240611;               // fixed seed for every random choice of the bench

    // change the input from a to b one bit at a time, 1-2 clk apart, some changes within
    // +-4 ps of a sampling rise (either side, at random: a metastable flop resolves either way)
    task automatic skew_change(input logic [11:0] a, input logic [11:0] b, output bit inter);
        int bits [0:11];
        int nb = 0, t, tmp, j, dly;
        for (int i = 0; i < 12; i++) if (a[i] != b[i]) bits[nb++] = i;
        for (int i = nb - 1; i > 0; i--) begin      // random order
            j = $unsigned($random(seed)) % (i + 1);
            tmp = bits[i]; bits[i] = bits[j]; bits[j] = tmp;
        end
        @(posedge clk);
        #($unsigned($random(seed)) % (2 * HALF));
        for (int i = 0; i < nb; i++) begin
            if (i > 0) begin
                if ($unsigned($random(seed)) % 2) begin
                    // to within 4 ps of the rise 1 or 2 clk on
                    @(posedge clk);
                    if ($unsigned($random(seed)) % 2) @(posedge clk);
                    if ($unsigned($random(seed)) % 2) #(4);
                    else #(2 * HALF - 4);
                end else begin
                    dly = 2 * HALF + $unsigned($random(seed)) % (2 * HALF + 1);
                    #(dly);
                end
            end
            code[bits[i]] = b[bits[i]];
        end
        repeat (8) @(posedge clk);
        #1;
        inter = tr_inter;
    endtask

    task automatic sync_test();
        logic [11:0] a, b;
        bit inter, seen_inter;
        int trials = 0, e0;
        code = 12'd2047;
        do_reset(5000);
        repeat (8) @(posedge clk);
        for (int i = 0; i < 4096; i++) legal[i] = 1'b0;
        samp_prev = code;
        acc_last = dut.u_sync.acc;
        sync_watch = 1'b1;
        e0 = sync_errs;
        for (int t = 0; t < 600; t++) begin
            case (t % 4)
                0: begin a = 12'd2047; b = 12'd2048; end
                1: begin a = 12'd2048; b = 12'd2047; end
                2: begin a = code; b = 12'($unsigned($random(seed))); end
                default: begin a = code; b = ~code; end
            endcase
            if (code !== a) begin
                code = a;
                repeat (6) @(posedge clk);
                #1;
            end
            // a fresh record of the values held at two rises for each trial
            for (int i = 0; i < 4096; i++) legal[i] = 1'b0;
            legal[a] = 1'b1;
            tr_a = a; tr_b = b; tr_inter = 1'b0;
            skew_change(a, b, inter);
            if (inter) sync_inter++;
            if (dut.u_sync.acc !== b) begin
                if (sync_errs < 5) $display("  trial %0d: accepted %0d, input settled at %0d",
                                            t, dut.u_sync.acc, b);
                sync_errs++;
            end
            trials++;
        end
        sync_watch = 1'b0;
        result("sync_skew", sync_errs,
               $sformatf("%0d skewed changes; %0d took a value held at two rises on the way",
                         trials, sync_inter));
    endtask

    // ------------------------------------------------------------------ the test
    initial begin
        // half of each register's range (Q13): the spare bit must stay unused
        w_lim  = 2.0 ** ($bits(dut.u_mash.w)  - 2) / 8192.0;
        f2_lim = 2.0 ** ($bits(dut.u_mash.f2) - 2) / 8192.0;
        g2_lim = 2.0 ** ($bits(dut.u_mash.g2) - 2) / 8192.0;
        for (int i = 0; i < 7; i++) y_seen[i] = 1'b0;

        // reset at time 0 with every input unknown
        rst_n = 1'bx;
        code  = 12'bx;
        #1 rst_n = 1'b0;
        #1;
        if (pd !== 1'b0 || nd !== 1'b0 || fast !== 2'd0) begin
            $display("  after reset at time 0: pd=%b nd=%b fast=%b", pd, nd, fast);
            rst_errs++;
        end
        repeat (4) @(negedge clk)
            if (pd !== 1'b0 || nd !== 1'b0 || fast !== 2'd0) rst_errs++;
        code = 12'd2048;
        watch_x = 1'b1;

        // every code, ascending then descending, 4 frames each
        seq_len = 0;
        for (int c = 0; c < 4096; c++) repeat (4) seq[seq_len++] = c;
        run_seq("every_code_up", 1, 1'b1);
        seq_len = 0;
        for (int c = 4095; c >= 0; c--) repeat (4) seq[seq_len++] = c;
        run_seq("every_code_down", 1, 1'b1);

        // extreme codes held, with the mean of Y against X (after 2 frames of latency)
        foreach_code_mean(0);
        foreach_code_mean(4095);
        foreach_code_mean(1);
        foreach_code_mean(4094);
        foreach_code_mean(2048);
        foreach_code_mean(3001);

        // 0 <-> 4095 square waves (the register widths)
        seq_len = 0;
        foreach_half(1); foreach_half(2); foreach_half(3); foreach_half(5); foreach_half(8);
        foreach_half(13); foreach_half(20); foreach_half(30); foreach_half(64);
        run_seq("square_0_4095", 1, 1'b1);

        // random full-scale steps and holds (fixed seed)
        seq_len = 0;
        while (seq_len < 40000) begin
            int c, h, r;
            r = $unsigned($random(seed)) % 3;
            c = (r == 0) ? 0 : (r == 1) ? 4095 : $unsigned($random(seed)) % 4096;
            h = 1 + $unsigned($random(seed)) % 40;
            repeat (h) if (seq_len < 40000) seq[seq_len++] = c;
        end
        run_seq("random_steps", 1, 1'b1);

        // fast-settle: a step of 32 (none), of 33 up and down, a restart inside the window
        seq_len = 0;
        repeat (40) seq[seq_len++] = 2048;
        repeat (40) seq[seq_len++] = 2080;          // +32: no window
        repeat (40) seq[seq_len++] = 2048;          // -32: no window
        repeat (40) seq[seq_len++] = 2081;          // +33: 16 + 1 + 20 frames
        repeat (40) seq[seq_len++] = 2048;          // -33
        repeat (10) seq[seq_len++] = 1536;          // step, then a restart 10 frames in
        repeat (20) seq[seq_len++] = 2560;          // restart 20 frames in (FAST = 1 then)
        repeat (40) seq[seq_len++] = 1536;
        for (int i = 0; i < 80; i++) seq[seq_len++] = 1536 + 20 * i;   // a ramp of 20 LSB a frame
        run_seq("fast_steps", 1, 1'b0);
        fast_check_32();

        result("fast_sequence", fast_err_total, "FAST per frame against 3x16, 2x1, 1x20 after each step > 32 LSB");
        result("slot_masks", slot_err_total, "PD/ND slots are the specified masks in every frame");
        begin
            int missing;
            missing = 0;
            for (int i = 0; i < 7; i++) if (!y_seen[i]) missing++;
            result("slot_moment", mom_err_total + missing,
                   $sformatf("P - N first moment 3.0 slots and symmetric; %0d of 7 Y values seen",
                             7 - missing));
        end
        result("widths", width_errs,
               $sformatf("max |w| %.3f (limit %.1f), |F2| %.3f (%.1f), |G2| %.3f (%.1f) levels; |w+F2/4| %.3f",
                         max_all[0], w_lim, max_all[1], f2_lim, max_all[2], g2_lim, max_all[3]));

        sync_test();

        result("reset", rst_errs, "outputs 0 at once and through every reset, also with X inputs");
        result("no_x", xz_errs, "no X or Z on PD, ND, FAST after the first reset");
        $display("%0d passed, %0d failed", npass, nfail);
        $finish(0);
    end

    task automatic foreach_half(input int h);
        for (int p = 0; p < 2000 / (2 * h) + 1; p++) begin
            repeat (h) seq[seq_len++] = 0;
            repeat (h) seq[seq_len++] = 4095;
        end
    endtask

    int mean_errs = 0;
    task automatic foreach_code_mean(input int c);
        real m, x;
        seq_len = 0;
        repeat (4000) seq[seq_len++] = c;
        run_seq($sformatf("hold_%0d", c), 3, 1'b1);
        // frames 3..4000 play X[1..3998]: the sum of Y differs from the sum of X by the
        // telescoped C2 differences and the two-frame delay, less than 4 levels in all
        x = 7.0 * (c - 2048) / 8192.0;
        m = y_sum - x * (seq_len - 2);
        result($sformatf("mean_%0d", c), (rabs(m) < 4.0) ? 0 : 1,
               $sformatf("mean Y %.6f, X %.6f levels over %0d frames",
                         y_sum / real'(seq_len - 2), x, seq_len - 2));
    endtask

    // a step of exactly 32 LSB must never open the window: FAST stays 0 in a sequence of
    // +-32 steps that never rests
    task automatic fast_check_32();
        int saw = 0;
        seq_len = 0;
        repeat (60) seq[seq_len++] = 2048;
        for (int i = 0; i < 200; i++) seq[seq_len++] = (i % 2) ? 2048 : 2080;
        for (int i = 0; i < 200; i++) seq[seq_len++] = 2048 - 32 * (i % 2);
        run_seq("fast_32", 1, 1'b0);
        for (int n = 61; n <= seq_len; n++) if (f_exp[n] != 0) saw++;
        result("fast_none_at_32", saw, "the reference itself opens no window on steps of 32");
    endtask

endmodule

`default_nettype wire
