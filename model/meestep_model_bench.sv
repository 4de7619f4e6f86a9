`timescale 1fs / 1fs
// meestep_model_bench: the runs of the model bench (benches/model.py) on the real-number model.
//
// Clock and reset as in the circuit benches (benches/inc/sources.sp): CLK low at time 0, rising at
// T/2 and every T = 1/48 MHz after; RST_N low until 30 ns. The network starts from the first
// code's settled state (meestep_analog.settle_at). CODE changes at a CLK fall, as the benches do.
//
// Plusargs: +model_params=FILE (the parameters), +out=FILE (what the run writes), +mode=:
//   step   +codea=A +codeb=B +tstep=S (s, the change) +tend=E (s): every VOUT sample from
//          TSTEP - 2 us to TEND, "time_s vout_v" a line (+model_sub=N: N samples a slot)
//   tone   +frames=N +cycles=M +lead=L: CODE = round(2048 + 1024 sin(2 pi M (f - L) / N)) from
//          frame f on (set at the fall in slot 3 of the frame; -6 dBFS, M cycles in N frames);
//          L frames unrecorded, then the N frame means of VOUT, one a line (a frame's mean is that
//          of the 6 samples at its CLK rises)
//   hold   +code=C +frames=N +lead=L (frames): C held; after L frames, N frame means of VOUT
//   ripple +code=C +frames=N +lead=L: as hold, but every VOUT sample of the N frames (+model_sub=N a slot)
//   inl    +frames=N +lead=L: code 0 for L frames, then every code from 1 to 4095, each held N
//          frames, beside an ideal copy of the network (meestep_analog IDEAL) driven by the same
//          logic; "code mean(VOUT) mean(VOUT - VOUT_ideal)" over each code's last N - 4 frames,
//          a line
// A missing or garbled plusarg stops the run with $fatal.
`default_nettype none

module meestep_model_bench;
    localparam longint T = 20833333;              // fs, 48 MHz
    localparam longint T_RST = 30000000;          // RST_N rises at 30 ns

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [11:0] code = 12'd2048;
    wire         pd, nd;
    wire  [1:0]  fast;

    meestep_model model (.clk(clk), .rst_n(rst_n), .code(code), .pd(pd), .nd(nd), .fast(fast));
    bit          with_ideal = 1'b0;             // the ideal copy runs in mode inl only
    meestep_analog #(.IDEAL(1'b1)) ideal (.run(with_ideal), .clk(clk), .rst_n(rst_n), .pd(pd), .nd(nd), .fast(fast));

    initial begin
        #(T / 2);
        forever begin
            clk = 1'b1;
            #(T / 2);
            clk = 1'b0;
            #(T - T / 2);
        end
    end
    initial #(T_RST) rst_n = 1'b1;

    // the slot count: slot k runs from rise k (k = 0 at T/2)
    longint slot = -1;
    always @(posedge clk) slot++;

    string  mode, out;
    int     fd;
    longint rec_from = -1, rec_to = -1;             // ripple mode's recorded slots

    function automatic int need_int(input string name);
        int v;
        if (!$value$plusargs({name, "=%d"}, v)) $fatal(1, "meestep_model_bench: +%s= is missing", name);
        return v;
    endfunction

    function automatic real need_real(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "meestep_model_bench: +%s= is missing", name);
        return v;
    endfunction

    // the frame grid: the logic's first frame starts at rise FIRST (RST_N rises between rises 0
    // and 1, then two flops); frame f runs from rise FIRST + 6 f
    localparam int FIRST = 3;
    localparam int MAXF = 1 << 17;

    // wait for the CLK fall inside slot 3 of frame f
    task automatic to_slot3_fall(input int f);
        while (slot < FIRST + 6 * f + 3) begin
            @(posedge clk);
            #1;                                      // after the slot count's update
        end
        if (slot != FIRST + 6 * f + 3) $fatal(1, "meestep_model_bench: frame %0d's slot 3 has passed", f);
        @(negedge clk);
    endtask

    // every frame's mean of VOUT and of VOUT - VOUT(ideal copy): the 6 samples at the frame's six
    // CLK rises
    real fv [MAXF];
    real fdv [MAXF];
    int  nf = 0, ns = 0;
    real sv = 0.0, sd = 0.0;
    always @(model.sampled) begin
        #1;                                          // the ideal copy's update at the same edge
        if (slot >= FIRST && nf < MAXF) begin
            sv += model.vout;
            sd += with_ideal ? model.vout - ideal.vout : 0.0;
            ns++;
            if (ns == 6) begin
                fv[nf] = sv / 6.0;
                fdv[nf] = sd / 6.0;
                nf++;
                sv = 0.0;
                sd = 0.0;
                ns = 0;
            end
        end
    end

    task automatic until_frames(input int count);
        while (nf < count) @(posedge clk);
    endtask

    initial begin
        real acc_v, acc_d, tstep, tend;
        int  a, b, n, lead, cyc, c0, f0, skip;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "meestep_model_bench: +mode= is missing");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "meestep_model_bench: +out= is missing");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "meestep_model_bench: cannot write %s", out);
        if (mode == "step") begin
            a = need_int("codea");
            b = need_int("codeb");
            tstep = need_real("tstep");
            tend = need_real("tend");
            if (a < 0 || a > 4095 || b < 0 || b > 4095 || tstep <= 3e-6 || tend <= tstep)
                $fatal(1, "meestep_model_bench: bad step %0d -> %0d at %g to %g s", a, b, tstep, tend);
            code = 12'(a);
            model.u_analog.settle_at(a);
            ideal.settle_at(a);
            #(longint'(tstep * 1e15) - T / 2 - $time);     // half a period before the change
            @(negedge clk);
            code = 12'(b);
            #(longint'(tend * 1e15) - $time);
        end else if (mode == "tone") begin
            n = need_int("frames");
            cyc = need_int("cycles");
            lead = need_int("lead");
            if (n < 16 || cyc < 1 || 2 * cyc >= n || lead < 0 || lead + n + 8 > MAXF)
                $fatal(1, "meestep_model_bench: bad tone, %0d cycles in %0d frames, %0d lead", cyc, n, lead);
            model.u_analog.settle_at(2048);
            for (int f = 0; f < lead + n + 8; f++) begin
                to_slot3_fall(f);
                code = 12'($rtoi($floor(2048.0 + 1024.0 * $sin(2.0 * 3.14159265358979 * cyc * (f - lead) / n) + 0.5)));
            end
            until_frames(lead + n + 8);
            // the modulator plays a code a few frames after it is set: a fixed delay, which moves
            // no line of the spectrum
            for (int f = lead; f < lead + n; f++) $fwrite(fd, "%.12g\n", fv[f]);
        end else if (mode == "hold") begin
            c0 = need_int("code");
            n = need_int("frames");
            lead = need_int("lead");
            if (c0 < 0 || c0 > 4095 || n < 1 || lead < 0 || lead + n > MAXF)
                $fatal(1, "meestep_model_bench: bad hold of %0d", c0);
            code = 12'(c0);
            model.u_analog.settle_at(c0);
            ideal.settle_at(c0);
            until_frames(lead + n);
            for (int f = lead; f < lead + n; f++) $fwrite(fd, "%.12g\n", fv[f]);
        end else if (mode == "ripple") begin
            c0 = need_int("code");
            n = need_int("frames");
            lead = need_int("lead");
            if (c0 < 0 || c0 > 4095 || n < 1 || lead < 0) $fatal(1, "meestep_model_bench: bad ripple run of %0d", c0);
            code = 12'(c0);
            model.u_analog.settle_at(c0);
            rec_from = FIRST + 6 * lead;
            rec_to = FIRST + 6 * (lead + n);
            until_frames(lead + n + 1);                 // the last slot ends in the frame after
        end else if (mode == "inl") begin
            with_ideal = 1'b1;
            n = need_int("frames");
            lead = need_int("lead");
            skip = 4;                                // the code reaches the output a few frames late
            if (n <= skip || lead < 1 || lead + 4096 * n > MAXF)
                $fatal(1, "meestep_model_bench: bad inl, %0d frames a code", n);
            code = 12'd0;
            model.u_analog.settle_at(0);
            ideal.settle_at(0);
            for (c0 = 1; c0 < 4096; c0++) begin
                to_slot3_fall(lead + c0 * n - 1);
                code = 12'(c0);
            end
            until_frames(lead + 4096 * n);
            for (c0 = 0; c0 < 4096; c0++) begin
                acc_v = 0.0;
                acc_d = 0.0;
                f0 = lead + c0 * n;
                for (int f = f0 + skip; f < f0 + n; f++) begin
                    acc_v += fv[f];
                    acc_d += fdv[f];
                end
                $fwrite(fd, "%0d %.12g %.12g\n", c0, acc_v / (n - skip), acc_d / (n - skip));
            end
        end else
            $fatal(1, "meestep_model_bench: unknown mode %s", mode);
        $fclose(fd);
        $display("meestep_model_bench: %s done at %0d fs, %0d slots, %0d intervals discretised",
                 mode, $time, model.u_analog.slots, model.u_analog.builds);
        $finish;
    end

    // ripple mode: every sample of slots rec_from .. rec_to - 1
    always @(model.u_analog.slot_done)
        // the slot that just ended, counted as `slot` counts (its first update ends the half slot
        // before rise 0)
        if (mode == "ripple" && rec_from >= 0 && model.u_analog.slots - 2 >= rec_from
            && model.u_analog.slots - 2 < rec_to)
            for (int m = 0; m < model.u_analog.n_sub; m++) $fwrite(fd, "%.12g\n", model.u_analog.sub_v[m]);

    // step mode: every sample from 2 us before the step (+model_sub=N: N a slot)
    real t_from = -1.0;
    initial if ($value$plusargs("tstep=%f", t_from)) t_from -= 2e-6;
    always @(model.u_analog.slot_done)
        if (mode == "step" && t_from >= 0.0)
            for (int m = 0; m < model.u_analog.n_sub; m++)
                if (model.u_analog.sub_t[m] * 1e-15 >= t_from)
                    $fwrite(fd, "%.9e %.12g\n", model.u_analog.sub_t[m] * 1e-15, model.u_analog.sub_v[m]);
endmodule

`default_nettype wire
