`timescale 1fs / 1fs
// meestep_analog: the analog half of meestep as real-number state equations (Icarus).
//
// What the logic drives (PD, ND, FAST) goes through the drivers and the network below; what
// comes out is VOUT. Every figure is a parameter read from a file that the model bench writes
// from block simulations at its corner (benches/model_blocks.py); the names are the file's.
//
// Drivers (drv): each retiming flip-flop takes PD (ND) at the CLK fall; its output switches
// dly_r_p / dly_f_p (dly_r_n / dly_f_n) later for a rise / fall. P high joins VR to XP through
// ron_up_p + R0, P low joins VSSA through ron_dn_p + R0 (N likewise). RST_N low clears both at once.
// Reference buffer (refbuf): VR on its decoupling rb_c_ac, fed through the loop's output impedance
// rb_rac + s rb_lout_ac (the small-signal fit of the refbuf's output impedance) towards
// (rb_vr0 / vref) VREF; the drivers draw their current from VR.
// Network (rcpole, mfb): R0-C0 a side, the balanced MFB (R1, C1, R2, C2, R3), every resistor as
// measured in each FAST stage; at each FAST bit's edge its switches put their charge on the nodes
// (q_f<bit><r|f>_<node>). Op-amp: one pole (oa_a0, oa_gbw) behind oa_rout into cl.
// VREF: the pin, fed by the bench's source through r_vref (50 ohm, c_vref on the pin), loaded by
// the mirror side (the op-amp's and the refbuf's inputs are gates).
//
// State x = [XN A INN XP B INP VI VOUT VR IRB VF] (node voltages to VSSA; VI the op-amp's internal
// voltage, IRB the buffer's current, VF the VREF pin), input u = VS (the bench's VREF source):
//   C0n dXN/dt  = gn0 (SN - XN) + g1n (A - XN)                 SN = VR (N high) or 0
//   C1n dA/dt   = g1n (XN - A) + g2n (INN - A) + g3n (VOUT - A)
//   C2n d(INN - VOUT)/dt = g2n (A - INN)
//   C0p dXP/dt  = gp0 (SP - XP) + g1p (B - XP)                 SP = VR (P high) or 0
//   C1p dB/dt   = g1p (XP - B) + g2p (INP - B) + g3p (VF - B)
//   C2p d(INP - VF)/dt = g2p (B - INP)
//   dVI/dt      = wu (INP - INN) - (wu/A0) (VI - VF),          wu = 2 pi oa_gbw
//   cl dVOUT/dt + C2n d(VOUT - INN)/dt = (VI - VOUT)/oa_rout + g3n (A - VOUT)
//   rb_c_ac dVR/dt = IRB - gp0 (VR - XP) [P high] - gn0 (VR - XN) [N high]
//   rb_lout_ac dIRB/dt = (rb_vr0 / vref) VF - VR - rb_rac IRB
//   c_vref dVF/dt + C2p d(VF - INP)/dt = (VS - VF)/r_vref + g3p (B - VF)
// with gp0 = 1/(ron_up_p + r0_p) or 1/(ron_dn_p + r0_p) as P is high or low (and N alike).
// Written M dx/dt = -K x + E u for each of the 16 configurations {FAST, P, N}: dx/dt = Ac x + Bc u.
//
// Exact discretisation: while the configuration holds, x(t + h) = Phi(h) x(t) + Gam(h) u with
// [Phi Gam] = the top rows of exp([[Ac h, Bc h], [0, 0]]). In a slot (CLK rise to rise) FAST holds
// and each driver switches at most once, its delay after the CLK fall, so a slot is one map made
// of at most three such pieces, set by {FAST, P and N at the slot's start and end}: each made once
// and kept. A slot that is not so (the first half slot, a clear) goes piece by piece.
// VOUT is sampled at every CLK rise (vout, and the event `sampled`).
//
// IDEAL = 1 gives the same network with ideal drivers: VR held at (rb_vr0 / vref) VS, each side's
// Ron the mean of its up and down values, and every switching delay their mean: a network whose
// mean output is exactly linear in the mean drive. benches/model.py's INL measurement subtracts it.
`default_nettype none

module meestep_analog #(
    parameter bit IDEAL = 1'b0
) (
    input wire       run,            // 1: the equations advance (0: a copy that a run leaves idle)
    input wire       clk,
    input wire       rst_n,
    input wire       pd,
    input wire       nd,
    input wire [1:0] fast
);
    localparam int NS = 11, NU = 1, NA = NS + NU;      // states, inputs, augmented size
    localparam int XN = 0, A = 1, INN = 2, XP = 3, B = 4, INP = 5, VI = 6, VO = 7, VR = 8, IRB = 9, VF = 10;
    localparam int NCFG = 16;                           // {fast[1:0], P, N}
    localparam int KMAX = 48;                           // intervals kept a configuration
    localparam int MSUB = 16;                           // samples a slot, at most
    localparam real PI = 3.14159265358979;
    localparam longint T_FS = 20833333;                 // the CLK period (48 MHz) in fs

    // ------------------------------------------------------------------ parameters
    localparam int NP = 92;
    string pname [NP] = '{
        "vref", "r_vref", "c_vref", "cl", "rb_vr0", "rb_rac", "rb_lout_ac", "rb_c_ac",
        "ron_up_p", "ron_dn_p", "ron_up_n", "ron_dn_n",
        "dly_r_p", "dly_f_p", "dly_r_n", "dly_f_n",
        "oa_a0", "oa_gbw", "oa_rout",
        "c0_p", "c0_n", "c1_p", "c1_n", "c2_p", "c2_n",
        "r0_p_s0", "r0_p_s1", "r0_p_s2", "r0_p_s3", "r0_n_s0", "r0_n_s1", "r0_n_s2", "r0_n_s3",
        "r1_p_s0", "r1_p_s1", "r1_p_s2", "r1_p_s3", "r1_n_s0", "r1_n_s1", "r1_n_s2", "r1_n_s3",
        "r2_p_s0", "r2_p_s1", "r2_p_s2", "r2_p_s3", "r2_n_s0", "r2_n_s1", "r2_n_s2", "r2_n_s3",
        "r3_p_s0", "r3_p_s1", "r3_p_s2", "r3_p_s3", "r3_n_s0", "r3_n_s1", "r3_n_s2", "r3_n_s3",
        "q_f0r_xn", "q_f0r_a", "q_f0r_inn", "q_f0r_vout", "q_f0r_xp", "q_f0r_b", "q_f0r_inp", "q_f0r_vref",
        "q_f0f_xn", "q_f0f_a", "q_f0f_inn", "q_f0f_vout", "q_f0f_xp", "q_f0f_b", "q_f0f_inp", "q_f0f_vref",
        "q_f1r_xn", "q_f1r_a", "q_f1r_inn", "q_f1r_vout", "q_f1r_xp", "q_f1r_b", "q_f1r_inp", "q_f1r_vref",
        "q_f1f_xn", "q_f1f_a", "q_f1f_inn", "q_f1f_vout", "q_f1f_xp", "q_f1f_b", "q_f1f_inp", "q_f1f_vref",
        // read and kept for the record, not used by the equations
        "oa_phase_gbw_deg", "rb_fit_err_ac_pct", "noise_uv"};
    // Typical values (the drawn core's and the cells' figures at tt): used when no file is named,
    // as in the logic bench, which judges the logic and only loosely VOUT.
    real pval [NP] = '{
        0.9, 50.0, 0.1e-12, 10.05e-12, 1.2, 17.4, 138e-9, 1.06e-9,
        43.8, 42.8, 43.8, 42.8,
        670e-12, 745e-12, 666e-12, 741e-12,
        2617.0, 12.48e6, 754.0,
        431e-12, 431e-12, 506e-12, 506e-12, 69.1e-12, 69.1e-12,
        8400.0, 5600.0, 4200.0, 3360.0, 8400.0, 5600.0, 4200.0, 3360.0,
        8400.0, 5600.0, 4200.0, 3360.0, 8400.0, 5600.0, 4200.0, 3360.0,
        3600.0, 2400.0, 1800.0, 1440.0, 3600.0, 2400.0, 1800.0, 1440.0,
        7200.0, 4800.0, 3600.0, 2880.0, 7200.0, 4800.0, 3600.0, 2880.0,
        46.69e-15, 200.07e-15, 18.46e-15, 7.04e-15, 46.28e-15, 200.07e-15, 18.46e-15, 7.04e-15,
        -51.36e-15, -245.08e-15, 7.32e-15, 3.51e-15, -50.96e-15, -245.08e-15, 7.32e-15, 3.51e-15,
        98.97e-15, 387.76e-15, 40.73e-15, 18.3e-15, 99.32e-15, 387.76e-15, 40.73e-15, 18.3e-15,
        -115.85e-15, -489.9e-15, 14.28e-15, 7.32e-15, -116.25e-15, -489.9e-15, 14.28e-15, 7.32e-15,
        0.0, 0.0, 0.0};
    localparam int NREQ = 89;                           // the first NREQ names must be in a file

    function automatic real p(input string name);
        for (int i = 0; i < NP; i++)
            if (pname[i] == name) return pval[i];
        $fatal(1, "meestep_analog: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic read_params(input string path);
        int fd, n, code;
        bit seen [NP];
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "meestep_analog: cannot open the parameter file %s", path);
        for (int i = 0; i < NP; i++) seen[i] = 1'b0;
        n = 0;
        while ($fgets(line, fd)) begin
            n++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            code = $sscanf(line, "%s %f", name, value);
            if (code != 2) $fatal(1, "meestep_analog: %s line %0d is not 'name value': %s", path, n, line);
            for (int i = 0; i < NP; i++)           // a name the model does not use stays in the
                if (pname[i] == name) begin           // file for the record
                    if (seen[i]) $fatal(1, "meestep_analog: %s gives %s twice", path, name);
                    pval[i] = value;
                    seen[i] = 1'b1;
                end
        end
        $fclose(fd);
        for (int i = 0; i < NREQ; i++)
            if (!seen[i]) $fatal(1, "meestep_analog: %s gives no %s", path, pname[i]);
    endtask

    // ------------------------------------------------------------------ the equations
    real m [NS][NS];
    real kk [NS][NS];
    real e [NS][NU];
    real ac [NCFG][NS][NS];               // dx/dt = Ac x + Bc u, each configuration
    real bc [NCFG][NS][NU];
    real u [NU];
    real inv_in [NS][NS];                 // invert()'s operand and result
    real inv_out [NS][NS];
    real kav [NS][NS];                    // settle_at()'s averaged K

    function automatic real r_of(input string what, input string side, input int s);
        return p($sformatf("%s_%s_s%0d", what, side, s));
    endfunction

    // conductance g between nodes a and b (b < 0: a fixed potential, handled by the caller)
    task automatic branch(input int a, input int b, input real g);
        kk[a][a] += g;
        if (b >= 0) begin
            kk[a][b] -= g;
            kk[b][b] += g;
            kk[b][a] -= g;
        end
    endtask

    task automatic build(input int cfg);
        int s;
        bit ph, nh;
        real gp0, gn0, g1p, g2p, g3p, g1n, g2n, g3n, wu, a0, ronp, ronn, kvr;
        s  = cfg >> 2;
        ph = cfg[1];
        nh = cfg[0];
        if (IDEAL) begin
            ronp = 0.5 * (p("ron_up_p") + p("ron_dn_p"));
            ronn = 0.5 * (p("ron_up_n") + p("ron_dn_n"));
        end else begin
            ronp = ph ? p("ron_up_p") : p("ron_dn_p");
            ronn = nh ? p("ron_up_n") : p("ron_dn_n");
        end
        gp0 = 1.0 / (ronp + r_of("r0", "p", s));
        gn0 = 1.0 / (ronn + r_of("r0", "n", s));
        g1p = 1.0 / r_of("r1", "p", s);
        g2p = 1.0 / r_of("r2", "p", s);
        g3p = 1.0 / r_of("r3", "p", s);
        g1n = 1.0 / r_of("r1", "n", s);
        g2n = 1.0 / r_of("r2", "n", s);
        g3n = 1.0 / r_of("r3", "n", s);
        wu  = 2.0 * PI * p("oa_gbw");
        kvr = p("rb_vr0") / p("vref");
        a0  = p("oa_a0");
        for (int i = 0; i < NS; i++) begin
            for (int j = 0; j < NS; j++) begin
                m[i][j] = 0.0;
                kk[i][j] = 0.0;
            end
            for (int j = 0; j < NU; j++) e[i][j] = 0.0;
        end
        // inverting side
        m[XN][XN] = p("c0_n");
        kk[XN][XN] += gn0;                              // to SN through Ron + R0
        if (nh) kk[XN][VR] -= gn0;
        branch(XN, A, g1n);
        m[A][A] = p("c1_n");
        branch(A, INN, g2n);
        m[INN][INN] = p("c2_n");
        m[INN][VO] = -p("c2_n");
        kk[A][A] += g3n;                                // R3 to VOUT: VOUT's row is written below
        kk[A][VO] -= g3n;
        // mirror side
        m[XP][XP] = p("c0_p");
        kk[XP][XP] += gp0;
        if (ph) kk[XP][VR] -= gp0;
        branch(XP, B, g1p);
        m[B][B] = p("c1_p");
        branch(B, INP, g2p);
        m[INP][INP] = p("c2_p");
        m[INP][VF] = -p("c2_p");
        kk[B][B] += g3p;                                // R3 to VREF
        kk[B][VF] -= g3p;
        // the op-amp and its output node
        m[VI][VI] = 1.0;
        kk[VI][INP] = -wu;
        kk[VI][INN] = wu;
        kk[VI][VI] = wu / a0;
        kk[VI][VF] = -wu / a0;
        m[VO][VO] = p("cl") + p("c2_n");
        m[VO][INN] = -p("c2_n");
        kk[VO][VO] = g3n + 1.0 / p("oa_rout");
        kk[VO][A] = -g3n;
        kk[VO][VI] = -1.0 / p("oa_rout");
        // VR: the buffer's loop and the drivers' load (held at RB_VR0 when IDEAL)
        if (IDEAL) begin
            m[VR][VR] = 1.0;
            kk[VR][VR] = 1.0 / 1e-9;                     // follows RB_VR0 within 1 ns
            e[VR][0] = kvr / 1e-9;
            if (ph) kk[XP][VR] = 0.0;
            if (nh) kk[XN][VR] = 0.0;
            if (ph) e[XP][0] = gp0 * kvr;                // the drivers see RB_VR0 itself
            if (nh) e[XN][0] = gn0 * kvr;
            m[IRB][IRB] = 1.0;
            kk[IRB][IRB] = 1.0 / 1e-9;
        end else begin
            m[VR][VR] = p("rb_c_ac");
            kk[VR][IRB] = -1.0;
            if (ph) begin
                kk[VR][VR] += gp0;
                kk[VR][XP] -= gp0;
            end
            if (nh) begin
                kk[VR][VR] += gn0;
                kk[VR][XN] -= gn0;
            end
            m[IRB][IRB] = p("rb_lout_ac");
            kk[IRB][IRB] = p("rb_rac");
            kk[IRB][VR] = 1.0;
            kk[IRB][VF] = -kvr;                        // the buffer's target, (rb_vr0/vref) VREF
        end
        // VREF: the bench's source through r_vref, loaded by the mirror side's R3 and C2
        m[VF][VF] = p("c_vref") + p("c2_p");
        m[VF][INP] = -p("c2_p");
        kk[VF][VF] = 1.0 / p("r_vref") + g3p;
        kk[VF][B] = -g3p;
        e[VF][0] = 1.0 / p("r_vref");
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NS; j++) inv_in[i][j] = m[i][j];
        invert();
        for (int i = 0; i < NS; i++) begin
            for (int j = 0; j < NS; j++) begin
                ac[cfg][i][j] = 0.0;
                for (int k = 0; k < NS; k++) ac[cfg][i][j] -= inv_out[i][k] * kk[k][j];
            end
            for (int j = 0; j < NU; j++) begin
                bc[cfg][i][j] = 0.0;
                for (int k = 0; k < NS; k++) bc[cfg][i][j] += inv_out[i][k] * e[k][j];
            end
        end
    endtask

    // inv_out = inv_in^-1: Gauss-Jordan with partial pivoting
    task automatic invert();
        real w [NS][2*NS];
        real t, piv;
        int r;
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < 2 * NS; j++)
                w[i][j] = (j < NS) ? inv_in[i][j] : ((j - NS == i) ? 1.0 : 0.0);
        for (int c = 0; c < NS; c++) begin
            r = c;
            for (int i = c + 1; i < NS; i++)
                if ((w[i][c] < 0 ? -w[i][c] : w[i][c]) > (w[r][c] < 0 ? -w[r][c] : w[r][c])) r = i;
            if (w[r][c] == 0.0) $fatal(1, "meestep_analog: a singular matrix (a parameter is zero?)");
            for (int j = 0; j < 2 * NS; j++) begin
                t = w[c][j];
                w[c][j] = w[r][j];
                w[r][j] = t;
            end
            piv = w[c][c];
            for (int j = 0; j < 2 * NS; j++) w[c][j] /= piv;
            for (int i = 0; i < NS; i++)
                if (i != c && w[i][c] != 0.0) begin
                    t = w[i][c];
                    for (int j = 0; j < 2 * NS; j++) w[i][j] -= t * w[c][j];
                end
        end
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NS; j++) inv_out[i][j] = w[i][NS + j];
    endtask

    // ------------------------------------------------------------------ exact discretisation
    // [Phi Gam] row by row: of each kept interval (from 0), then of each slot map (from SLOTS)
    localparam int SLOTS = NCFG * KMAX * NS * NA;
    real    pg [SLOTS + 64 * NS * NA];
    longint kept_h [NCFG][KMAX];
    int     nkept [NCFG];

    // exp(Z) of the augmented matrix Z = [[Ac h, Bc h], [0, 0]]: scaling and squaring with a
    // Taylor series of 12 terms on Z / 2^s, ||Z / 2^s||_1 <= 1/2
    task automatic discretise(input int cfg, input real h, input int slot);
        real z [NA][NA];
        real ex [NA][NA];
        real term [NA][NA];
        real nt [NA][NA];
        real norm, col;
        int sq;
        for (int i = 0; i < NA; i++)
            for (int j = 0; j < NA; j++)
                z[i][j] = (i >= NS) ? 0.0 : (j < NS) ? ac[cfg][i][j] * h : bc[cfg][i][j - NS] * h;
        norm = 0.0;
        for (int j = 0; j < NA; j++) begin
            col = 0.0;
            for (int i = 0; i < NA; i++) col += (z[i][j] < 0 ? -z[i][j] : z[i][j]);
            if (col > norm) norm = col;
        end
        sq = 0;
        while (norm > 0.5 && sq < 60) begin
            norm /= 2.0;
            sq++;
        end
        for (int i = 0; i < NA; i++)
            for (int j = 0; j < NA; j++) begin
                z[i][j] /= 2.0 ** sq;
                ex[i][j] = (i == j) ? 1.0 : 0.0;
                term[i][j] = ex[i][j];
            end
        for (int n = 1; n <= 12; n++) begin
            for (int i = 0; i < NA; i++)
                for (int j = 0; j < NA; j++) begin
                    nt[i][j] = 0.0;
                    for (int k = 0; k < NA; k++) nt[i][j] += term[i][k] * z[k][j];
                    nt[i][j] /= n;
                end
            for (int i = 0; i < NA; i++)
                for (int j = 0; j < NA; j++) begin
                    term[i][j] = nt[i][j];
                    ex[i][j] += nt[i][j];
                end
        end
        for (int q = 0; q < sq; q++) begin
            for (int i = 0; i < NA; i++)
                for (int j = 0; j < NA; j++) begin
                    nt[i][j] = 0.0;
                    for (int k = 0; k < NA; k++) nt[i][j] += ex[i][k] * ex[k][j];
                end
            for (int i = 0; i < NA; i++)
                for (int j = 0; j < NA; j++) ex[i][j] = nt[i][j];
        end
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NA; j++) pg[((cfg * KMAX + slot) * NS + i) * NA + j] = ex[i][j];
    endtask

    // ------------------------------------------------------------------ state and events
    real    x [NS];
    real    xn [NS];
    real    vout;                    // VOUT (V) at the last CLK rise
    real    vr;                      // VR (V) at the last CLK rise
    event   sampled;                 // after each CLK rise's update: vout is VOUT there
    longint t_last;                  // time of x (fs): the last CLK rise
    logic   qp = 1'b0, qn = 1'b0;    // the retiming flip-flops
    logic   sw_p = 1'b0, sw_n = 1'b0; // the output inverters at t_last: P, N high
    logic [1:0] fast_s = 2'd0;       // FAST over the slot since t_last
    real    d_rp, d_fp, d_rn, d_fn;  // the drivers' delays (s)
    longint dl_rp, dl_fp, dl_rn, dl_fn; // the same in fs
    longint slots = 0, builds = 0;
    // Samples a slot (plusarg +model_sub=N, 1 to 16; 1 by default): at each CLK rise the slot just
    // ended is given at N times, sub_t[m] = its start + m T / N, as sub_v[m] (m < n_sub), and the
    // event slot_done follows. A slot that goes piece by piece gives only its start (n_sub = 1).
    int     nsub = 1;
    int     n_sub = 0;
    real    sub_v [MSUB];
    longint sub_t [MSUB];
    real    xp [NS];
    event   slot_done;

    // the switchings since t_last: absolute time (fs), side (0 P, 1 N), new level
    longint ev_t [8];
    bit     ev_side [8];
    bit     ev_val [8];
    int     nev = 0;

    task automatic switching(input bit side, input bit val, input longint when);
        if (nev == 8) $fatal(1, "meestep_analog: more than 8 switchings in a slot");
        ev_t[nev] = when;
        ev_side[nev] = side;
        ev_val[nev] = val;
        nev++;
    endtask

    // [Phi Gam] of configuration cfg over h fs: its offset in pg, computed once
    task automatic piece(input int cfg, input longint h, output int base);
        int k;
        for (int i = 0; i < nkept[cfg]; i++)
            if (kept_h[cfg][i] == h) begin
                base = (cfg * KMAX + i) * NS * NA;
                return;
            end
        if (nkept[cfg] < KMAX) begin
            k = nkept[cfg];
            nkept[cfg]++;
        end else
            k = KMAX - 1;                                // an odd interval (a clear): not kept
        kept_h[cfg][k] = h;
        discretise(cfg, h * 1e-15, k);
        builds++;
        base = (cfg * KMAX + k) * NS * NA;
    endtask

    // the nodes that take the fast-settle switches' charge, and M^-1
    localparam int NQ = 8;
    string qname [NQ] = '{"xn", "a", "inn", "vout", "xp", "b", "inp", "vref"};
    int    qnode [NQ] = '{XN, A, INN, VO, XP, B, INP, VF};
    real   minv [NS][NS];

    // the slot maps (below), kept once made
    bit  cg_ok [64];
    real cr [64 * MSUB * NA];             // VOUT's row at the slot's sample times m T / nsub

    // x = Phi x + Gam u with the pair at offset base of pg
    task automatic apply(input int base);
        int o;
        for (int i = 0; i < NS; i++) begin
            o = base + i * NA;
            xn[i] = pg[o] * x[0] + pg[o + 1] * x[1] + pg[o + 2] * x[2] + pg[o + 3] * x[3]
                  + pg[o + 4] * x[4] + pg[o + 5] * x[5] + pg[o + 6] * x[6] + pg[o + 7] * x[7]
                  + pg[o + 8] * x[8] + pg[o + 9] * x[9] + pg[o + 10] * x[10] + pg[o + 11] * u[0];
        end
        for (int i = 0; i < NS; i++) x[i] = xn[i];
    endtask

    // A whole slot as one map. In a slot of length T the drivers switch only at the CLK fall
    // (T/2) plus their delay, so the slot's map depends only on sig = {FAST, P and N at its start,
    // P and N at its end}: the product of its pieces' maps, kept once made.
    real ea [NA][NA];
    real eb [NA][NA];
    real ec [NA][NA];

    task automatic load_aug(input int base);            // ea = [[Phi, Gam], [0, I]] from pg
        for (int i = 0; i < NA; i++)
            for (int j = 0; j < NA; j++)
                ea[i][j] = (i < NS) ? pg[base + i * NA + j] : ((i == j) ? 1.0 : 0.0);
    endtask

    task automatic slot_map(input int sig);
        int f, cfg, o;
        bit p0, n0, p1, n1, pp, nn;
        longint tp, tn, t1, t2;
        f = sig >> 4;
        p0 = sig[3];
        n0 = sig[2];
        p1 = sig[1];
        n1 = sig[0];
        tp = (p1 == p0) ? T_FS : T_FS / 2 + (p1 ? dl_rp : dl_fp);
        tn = (n1 == n0) ? T_FS : T_FS / 2 + (n1 ? dl_rn : dl_fn);
        t1 = (tp < tn) ? tp : tn;
        t2 = (tp < tn) ? tn : tp;
        for (int i = 0; i < NA; i++)
            for (int j = 0; j < NA; j++) ec[i][j] = (i == j) ? 1.0 : 0.0;
        // pieces [0, t1), [t1, t2), [t2, T): the levels before, between and after the switchings
        for (int q = 0; q < 3; q++) begin
            longint a, b;
            a = (q == 0) ? 0 : (q == 1) ? t1 : t2;
            b = (q == 0) ? t1 : (q == 1) ? t2 : T_FS;
            pp = (a >= tp) ? p1 : p0;
            nn = (a >= tn) ? n1 : n0;
            if (b > a) begin
                cfg = {f[1:0], pp, nn};
                // VOUT's row at the slot's sample times inside this piece (nsub > 1)
                for (int m = 1; m < nsub; m++) begin
                    longint tau;
                    tau = m * T_FS / nsub;
                    if (tau >= a && tau < b) begin
                        if (tau > a) begin
                            piece(cfg, tau - a, o);
                            for (int j = 0; j < NA; j++) begin
                                cr[(sig * MSUB + m) * NA + j] = 0.0;
                                for (int k = 0; k < NA; k++)
                                    cr[(sig * MSUB + m) * NA + j] += pg[o + VO * NA + k] * ec[k][j];
                            end
                        end else
                            for (int j = 0; j < NA; j++) cr[(sig * MSUB + m) * NA + j] = ec[VO][j];
                    end
                end
                piece(cfg, b - a, o);
                load_aug(o);
                for (int i = 0; i < NA; i++)
                    for (int j = 0; j < NA; j++) begin
                        eb[i][j] = 0.0;
                        for (int k = 0; k < NA; k++) eb[i][j] += ea[i][k] * ec[k][j];
                    end
                for (int i = 0; i < NA; i++)
                    for (int j = 0; j < NA; j++) ec[i][j] = eb[i][j];
            end
        end
        o = SLOTS + sig * NS * NA;
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NA; j++) pg[o + i * NA + j] = ec[i][j];
        cg_ok[sig] = 1'b1;
    endtask

    // x from t_last to now (a CLK rise): one slot map when the slot is a whole period and its
    // switchings are the drivers' own after the CLK fall; else piece by piece (the first half
    // slot after time 0, a clear)
    task automatic slot_end();
        longint now, at, h;
        bit plain, p1, n1, np_, nn_;
        int sig, cfg, first;
        now = $time;
        h = now - t_last;
        if (h < 0) $fatal(1, "meestep_analog: time ran backwards");
        // the switchings inside this slot, earliest first
        for (int i = 0; i < nev; i++)
            for (int j = i + 1; j < nev; j++)
                if (ev_t[j] < ev_t[i]) begin
                    longint tt;
                    bit ss, vv;
                    tt = ev_t[i]; ev_t[i] = ev_t[j]; ev_t[j] = tt;
                    ss = ev_side[i]; ev_side[i] = ev_side[j]; ev_side[j] = ss;
                    vv = ev_val[i]; ev_val[i] = ev_val[j]; ev_val[j] = vv;
                end
        plain = (h == T_FS);
        np_ = 0;
        nn_ = 0;
        p1 = sw_p;
        n1 = sw_n;
        first = 0;
        for (int i = 0; i < nev && ev_t[i] < now; i++) begin
            first = i + 1;
            if (ev_side[i] == 0) begin
                np_++;
                if (np_ > 1 || ev_val[i] == p1 || ev_t[i] - t_last != T_FS / 2 + (ev_val[i] ? dl_rp : dl_fp)) plain = 0;
                p1 = ev_val[i];
            end else begin
                nn_++;
                if (nn_ > 1 || ev_val[i] == n1 || ev_t[i] - t_last != T_FS / 2 + (ev_val[i] ? dl_rn : dl_fn)) plain = 0;
                n1 = ev_val[i];
            end
        end
        for (int i = 0; i < NS; i++) xp[i] = x[i];
        sub_v[0] = x[VO];
        sub_t[0] = t_last;
        n_sub = 1;
        if (plain) begin
            sig = {fast_s, sw_p, sw_n, p1, n1};
            if (!cg_ok[sig]) slot_map(sig);
            apply(SLOTS + sig * NS * NA);
            for (int m = 1; m < nsub; m++) begin
                int o;
                o = (sig * MSUB + m) * NA;
                sub_v[m] = cr[o] * xp[0] + cr[o + 1] * xp[1] + cr[o + 2] * xp[2] + cr[o + 3] * xp[3]
                         + cr[o + 4] * xp[4] + cr[o + 5] * xp[5] + cr[o + 6] * xp[6] + cr[o + 7] * xp[7]
                         + cr[o + 8] * xp[8] + cr[o + 9] * xp[9] + cr[o + 10] * xp[10] + cr[o + 11] * u[0];
                sub_t[m] = t_last + m * T_FS / nsub;
            end
            n_sub = nsub;
        end else if (h > 0) begin
            at = t_last;
            for (int i = 0; i < first; i++) begin
                if (ev_t[i] > at) begin
                    piece({fast_s, sw_p, sw_n}, ev_t[i] - at, cfg);
                    apply(cfg);
                    at = ev_t[i];
                end
                if (ev_side[i] == 0) sw_p = ev_val[i];
                else sw_n = ev_val[i];
            end
            if (now > at) begin
                piece({fast_s, sw_p, sw_n}, now - at, cfg);
                apply(cfg);
            end
        end
        sw_p = p1;
        sw_n = n1;
        // the switchings still to come stay for the next slot
        for (int i = first; i < nev; i++) begin
            ev_t[i - first] = ev_t[i];
            ev_side[i - first] = ev_side[i];
            ev_val[i - first] = ev_val[i];
        end
        nev -= first;
        t_last = now;
        vout = x[VO];
        vr = x[VR];
        slots++;
        ->slot_done;
    endtask

    // The settled state of a held code: the network's DC solution with each driver high for its
    // mean share of the time (k = Y + 3 slots of six on P, Y's mean being X = 1.75 (CODE-2048)/2048),
    // the other drivers' configuration averaged alike, FAST = 0. Sets x and t_last = now.
    task automatic settle_at(input int code);
        real dp, w;
        real eu [NS];
        dp = (7.0 * (code - 2048) / 8192.0 + 3.0) / 6.0;
        for (int i = 0; i < NS; i++) begin
            eu[i] = 0.0;
            for (int j = 0; j < NS; j++) kav[i][j] = 0.0;
        end
        // K and E averaged over the four driver states, P high a share dp of the time and N
        // high 1 - dp, taken as independent (a start state, not a figure)
        for (int st = 0; st < 4; st++) begin
            w = ((st & 2) ? dp : 1.0 - dp) * ((st & 1) ? 1.0 - dp : dp);
            build(st);
            for (int i = 0; i < NS; i++) begin
                for (int j = 0; j < NS; j++) kav[i][j] += w * kk[i][j];
                eu[i] += w * e[i][0] * u[0];
            end
        end
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NS; j++) inv_in[i][j] = kav[i][j];
        invert();
        for (int i = 0; i < NS; i++) begin
            x[i] = 0.0;
            for (int j = 0; j < NS; j++) x[i] += inv_out[i][j] * eu[j];
        end
        for (int c = 0; c < NCFG; c++) build(c);       // restore every configuration's Ac, Bc
        t_last = $time;
        vout = x[VO];
        vr = x[VR];
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) read_params(path);
        if ($value$plusargs("model_sub=%d", nsub) && (nsub < 1 || nsub > MSUB))
            $fatal(1, "meestep_analog: +model_sub=%0d is outside 1 .. %0d", nsub, MSUB);
        u[0] = p("vref");
        if (IDEAL) begin
            d_rp = 0.25 * (p("dly_r_p") + p("dly_f_p") + p("dly_r_n") + p("dly_f_n"));
            d_fp = d_rp;
            d_rn = d_rp;
            d_fn = d_rp;
        end else begin
            d_rp = p("dly_r_p");
            d_fp = p("dly_f_p");
            d_rn = p("dly_r_n");
            d_fn = p("dly_f_n");
        end
        dl_rp = longint'(d_rp * 1e15);
        dl_fp = longint'(d_fp * 1e15);
        dl_rn = longint'(d_rn * 1e15);
        dl_fn = longint'(d_fn * 1e15);
        if (dl_rp < 0 || dl_fp < 0 || dl_rn < 0 || dl_fn < 0 ||
            dl_rp >= T_FS / 2 || dl_fp >= T_FS / 2 || dl_rn >= T_FS / 2 || dl_fn >= T_FS / 2)
            $fatal(1, "meestep_analog: a driver delay outside 0 .. T/2");
        for (int c = 0; c < 64; c++) cg_ok[c] = 1'b0;
        for (int c = 0; c < NCFG; c++) begin
            nkept[c] = 0;
            build(c);
        end
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NS; j++) inv_in[i][j] = m[i][j];
        invert();
        for (int i = 0; i < NS; i++)
            for (int j = 0; j < NS; j++) minv[i][j] = inv_out[i][j];
        settle_at(2048);                                 // the reset state's output, VREF
    end

    // CLK rise: the slot just ended is advanced, VOUT sampled; FAST for the next slot is taken
    // after the logic's registers have moved (a FAST that changes between rises, as the clear
    // makes it, counts from the next rise)
    always @(posedge clk) if (run) begin : rise
        logic [1:0] f;
        slot_end();
        ->sampled;
        #1 f = (fast === 2'b00 || fast === 2'b01 || fast === 2'b10 || fast === 2'b11) ? fast : 2'd0;
        // the switches' charge as FAST changes: each bit's edge puts its charge on the nodes,
        // dx = M^-1 q (M: the capacitances, the same in every configuration)
        for (int b = 0; b < 2; b++)
            if (f[b] != fast_s[b]) begin
                for (int i = 0; i < NS; i++)
                    for (int k = 0; k < NQ; k++)
                        x[i] += minv[i][qnode[k]] * p($sformatf("q_f%0d%s_%s", b, f[b] ? "r" : "f", qname[k]));
            end
        fast_s = f;
    end

    // CLK fall: the flip-flops take PD and ND (unless cleared); each output follows its delay later
    always @(negedge clk)
        if (run && rst_n === 1'b1) begin
            if ((pd === 1'b1) != qp) switching(1'b0, pd === 1'b1, $time + ((pd === 1'b1) ? dl_rp : dl_fp));
            if ((nd === 1'b1) != qn) switching(1'b1, nd === 1'b1, $time + ((nd === 1'b1) ? dl_rn : dl_fn));
            qp = (pd === 1'b1);
            qn = (nd === 1'b1);
        end

    // the clear: both flip-flops low at once, the outputs a fall delay later
    always @(rst_n)
        if (run && rst_n !== 1'b1) begin
            if (qp) switching(1'b0, 1'b0, $time + dl_fp);
            if (qn) switching(1'b1, 1'b0, $time + dl_fn);
            qp = 1'b0;
            qn = 1'b0;
        end
endmodule

`default_nettype wire
