// meestep_ref.svh: the reference that the logic's benches check the RTL against, included inside
// each bench module (tests/rtl/tb_meestep_logic.sv, tests/logic/tb_meestep_model.sv) and written
// apart from the RTL: the MASH 1-2's difference equations in real arithmetic, and the slot masks
// from the rule. Every quantity is a multiple of 1/32768 level below 16 levels, so the doubles
// are exact and must equal the RTL's fixed point bit for bit.

    // the state after frame n: w[n], F2[n], G2[n], C1[n], C1[n-1], C2[n], I[n] (levels)
    real r_w, r_f2, r_g2, r_c1_1, r_c1_2, r_c2_1, r_i_1;

    task automatic mash_reset();
        r_w = 0.0; r_f2 = 0.0; r_g2 = 0.0;
        r_c1_1 = 0.0; r_c1_2 = 0.0; r_c2_1 = 0.5; r_i_1 = 0.0;   // C2 = +1/2, as G2 = 0 gives
    endtask

    // one frame: the code c taken gives Y[n]
    task automatic mash_step(input int c, output int y);
        real x, w, f2, g2, c2, v, c1, yr;
        x  = 7.0 * (c - 2048) / 8192.0;             // X[n] in levels (1.75 of +-3 at full scale)
        w  = r_w + x - r_c1_1;                      // w[n]  = w[n-1] + X[n] - C1[n-1]
        f2 = r_f2 + r_i_1 - r_c2_1;                 // F2[n] = F2[n-1] + I[n-1] - C2[n-1]
        g2 = r_g2 + r_f2 - 2.0 * r_c2_1;            // G2[n] = G2[n-1] + F2[n-1] - 2 C2[n-1]
        c2 = (g2 >= 0.0) ? 0.5 : -0.5;              // C2[n]
        v  = w + 0.25 * f2;                         // w[n] + a F2[n], a = 1/4
        c1 = $floor(v + 0.5);                       // round, ties up
        if (c1 > 2.0)  c1 = 2.0;
        if (c1 < -2.0) c1 = -2.0;
        yr = r_c1_2 + c2 - r_c2_1;                  // Y[n] = C1[n-2] + C2[n] - C2[n-1]
        y  = (yr < 0.0) ? -$rtoi(-yr + 0.25) : $rtoi(yr + 0.25);
        r_i_1 = -(c1 - w);                          // I[n] = -E1[n], E1[n] = C1[n] - w[n]
        r_w = w; r_f2 = f2; r_g2 = g2;
        r_c1_2 = r_c1_1; r_c1_1 = c1; r_c2_1 = c2;
    endtask

    // the specified masks, built from the rule (bit i = slot i): an even count centred (slots in
    // the order 2, 3, 1, 4, 0, 5), an odd count from slot 0
    function automatic bit [5:0] spec_mask(input int k);
        int order [0:5] = '{2, 3, 1, 4, 0, 5};
        bit [5:0] m = '0;
        if (k % 2 == 0) for (int j = 0; j < k; j++) m[order[j]] = 1'b1;
        else            for (int j = 0; j < k; j++) m[j] = 1'b1;
        return m;
    endfunction
