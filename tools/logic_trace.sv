// logic_trace: Icarus bench that runs rtl/meestep_logic.sv (unchanged) on a code schedule and
// writes what the logic drives, one 48 MHz slot a line, for tools/network.py.
//
// NI instances of the logic share one clock; each has its own code schedule. Parameters
// (iverilog -P logic_trace.NAME=VALUE): NI, STEP, N3, N2, N1 (passed to every instance), MAXEV.
//
// Clock as in the benches (benches/inc/sources.sp): low at time 0, rises at 10.417 ns and every
// 20.833 ns after. Slot k is the time from rise k (k = 0, 1, ...) to rise k + 1; the trace's
// line k holds the values during slot k, sampled at the clk fall inside it (where the driver
// cell captures PD/ND). A code change scheduled at slot k is applied at that same fall, after
// the sample (the step bench changes CODE at 1 us, the fall in slot 47).
// Reset: rst_n is low from time 0 and rises at the fall in slot 0 (the benches release it at
// 30 ns, between the same two rises), unless a state is loaded (+load): then rst_n is high from
// time 0 and the loaded registers hold until rise 0, which acts as the rise after the dumped slot.
//
// Plusargs:
//   +slots=N        slots to write (required)
//   +out=FILE       the trace (required). Lines starting with '#' are the header; then N lines
//                   of NI hex digits, instance 0 first, each digit {pd, nd, fast[1:0]}
//   +code=C         every instance holds code C           } exactly one of
//   +first=F        instance i holds code F + i            } these three
//   +sched=FILE     one line an instance: "C0 [S1 C1 [S2 C2 ...]]": code C0 from the start,
//                   C1 from slot S1 on, ... (at most MAXEV changes, slots increasing)
//   +dump=FILE +dump_slot=K [+dump_inst=I]: write instance I's registers during slot K
//   +load=FILE      start every instance from the registers in FILE (the dump's format)
// Dump format: a '#' comment line, then one line a register, "NAME WIDTH BITS" (BITS in
// binary, MSB first), names relative to meestep_logic, in the order of state_names below.
// A missing or garbled input stops the run with $fatal.
`timescale 1ps / 1ps
`default_nettype none

module logic_trace #(
    parameter int NI    = 1,
    parameter int STEP  = -1,     // no defaults of its own: every build passes the product's
    parameter int N3    = -1,     // (tools/rtl_params.py reads them from rtl/meestep_logic.sv) or
    parameter int N2    = -1,     // a sweep's, so that the trace cannot drift from the RTL
    parameter int N1    = -1,
    parameter int MAXEV = 8
);
    localparam int NREG = 20;     // registers of meestep_logic and its submodules

    logic        clk = 1'b0;
    logic        rst_n;
    logic [11:0] code [NI];
    wire  [4*NI-1:0] bus;         // {pd, nd, fast} of every instance, instance 0 at the MSB end

    int          nslots, slot = -1, dump_slot = -1, dump_inst = 0;
    int          fd_out;
    string       out_name, sched_name, dump_name, load_name;
    bit          loading = 0;

    // the schedule
    int          nev [NI];
    int          ev_slot [NI][MAXEV];
    logic [11:0] ev_code [NI][MAXEV];
    int          next_ev = -1;     // the earliest slot with a scheduled change, -1: none

    string state_names [NREG] = '{"rs1", "rst_i", "cnt", "pd", "nd", "u_sync.s1", "u_sync.s2",
        "u_sync.s3", "u_sync.acc", "u_mash.w", "u_mash.f2", "u_mash.g2", "u_mash.c1_1",
        "u_mash.c1_2", "u_mash.c2", "u_mash.y", "u_fast.last", "u_fast.jump", "u_fast.rem",
        "u_fast.fast"};

    genvar gi;
    generate
        for (gi = 0; gi < NI; gi++) begin : g
            wire       pd, nd;
            wire [1:0] fast;
            meestep_logic #(.STEP(STEP), .N3(N3), .N2(N2), .N1(N1)) u (
                .clk(clk), .rst_n(rst_n), .code(code[gi]), .pd(pd), .nd(nd), .fast(fast));
            assign bus[4 * (NI - 1 - gi) +: 4] = {pd, nd, fast};

            // every register of the logic, by hierarchical reference, as one vector
            function automatic logic [255:0] reg_value(input int r);
                case (r)
                    0:  return 256'(u.rs1);
                    1:  return 256'(u.rst_i);
                    2:  return 256'(u.cnt);
                    3:  return 256'(u.pd);
                    4:  return 256'(u.nd);
                    5:  return 256'(u.u_sync.s1);
                    6:  return 256'(u.u_sync.s2);
                    7:  return 256'(u.u_sync.s3);
                    8:  return 256'(u.u_sync.acc);
                    9:  return 256'($unsigned(u.u_mash.w));
                    10: return 256'($unsigned(u.u_mash.f2));
                    11: return 256'($unsigned(u.u_mash.g2));
                    12: return 256'($unsigned(u.u_mash.c1_1));
                    13: return 256'($unsigned(u.u_mash.c1_2));
                    14: return 256'(u.u_mash.c2);
                    15: return 256'($unsigned(u.u_mash.y));
                    16: return 256'(u.u_fast.last);
                    17: return 256'(u.u_fast.jump);
                    18: return 256'(u.u_fast.rem);
                    19: return 256'(u.u_fast.fast);
                    default: return 'x;
                endcase
            endfunction

            task automatic reg_load(input int r, input logic [255:0] v);
                case (r)
                    0:  u.rs1 = v[0];
                    1:  u.rst_i = v[0];
                    2:  u.cnt = v[$bits(u.cnt) - 1:0];
                    3:  u.pd = v[0];
                    4:  u.nd = v[0];
                    5:  u.u_sync.s1 = v[11:0];
                    6:  u.u_sync.s2 = v[11:0];
                    7:  u.u_sync.s3 = v[11:0];
                    8:  u.u_sync.acc = v[11:0];
                    9:  u.u_mash.w = v[$bits(u.u_mash.w) - 1:0];
                    10: u.u_mash.f2 = v[$bits(u.u_mash.f2) - 1:0];
                    11: u.u_mash.g2 = v[$bits(u.u_mash.g2) - 1:0];
                    12: u.u_mash.c1_1 = v[2:0];
                    13: u.u_mash.c1_2 = v[2:0];
                    14: u.u_mash.c2 = v[0];
                    15: u.u_mash.y = v[2:0];
                    16: u.u_fast.last = v[11:0];
                    17: u.u_fast.jump = v[0];
                    18: u.u_fast.rem = v[$bits(u.u_fast.rem) - 1:0];
                    19: u.u_fast.fast = v[1:0];
                    default: ;
                endcase
            endtask

            function automatic int W(input int r);
                case (r)
                    0: return $bits(u.rs1);         1: return $bits(u.rst_i);
                    2: return $bits(u.cnt);         3: return $bits(u.pd);
                    4: return $bits(u.nd);          5: return $bits(u.u_sync.s1);
                    6: return $bits(u.u_sync.s2);   7: return $bits(u.u_sync.s3);
                    8: return $bits(u.u_sync.acc);  9: return $bits(u.u_mash.w);
                    10: return $bits(u.u_mash.f2);  11: return $bits(u.u_mash.g2);
                    12: return $bits(u.u_mash.c1_1); 13: return $bits(u.u_mash.c1_2);
                    14: return $bits(u.u_mash.c2);  15: return $bits(u.u_mash.y);
                    16: return $bits(u.u_fast.last); 17: return $bits(u.u_fast.jump);
                    18: return $bits(u.u_fast.rem); 19: return $bits(u.u_fast.fast);
                    default: return 0;
                endcase
            endfunction

            task automatic dump_state(input string name, input int k);
                int fd;
                logic [255:0] v;
                fd = $fopen(name, "w");
                if (fd == 0) $fatal(1, "logic_trace: cannot write the dump %s", name);
                $fwrite(fd, "# meestep_logic registers during slot %0d (instance %0d, code %0d; STEP %0d N3 %0d N2 %0d N1 %0d)\n",
                        k, gi, code[gi], STEP, N3, N2, N1);
                for (int r = 0; r < NREG; r++) begin
                    v = reg_value(r);
                    $fwrite(fd, "%s %0d ", state_names[r], W(r));
                    for (int b = W(r) - 1; b >= 0; b--) $fwrite(fd, "%b", v[b]);
                    $fwrite(fd, "\n");
                end
                $fclose(fd);
            endtask

            always @(negedge clk)
                if (slot == dump_slot && gi == dump_inst) dump_state(dump_name, slot);

            initial begin
                #1;                                   // after the top's time-0 set-up
                if (loading) load_state(load_name);
            end

            task automatic load_state(input string name);
                int fd, width, n;
                string reg_name, bits;
                logic [255:0] v;
                fd = $fopen(name, "r");
                if (fd == 0) $fatal(1, "logic_trace: cannot read the state %s", name);
                n = $fgets(bits, fd);                 // the comment line
                if (n == 0 || bits.substr(0, 0) != "#") $fatal(1, "logic_trace: %s: no header line", name);
                for (int r = 0; r < NREG; r++) begin
                    n = $fscanf(fd, "%s %d %s\n", reg_name, width, bits);
                    if (n != 3) $fatal(1, "logic_trace: %s: register %0d: unreadable line", name, r);
                    if (reg_name != state_names[r] || width != W(r) || bits.len() != W(r))
                        $fatal(1, "logic_trace: %s: found %s %0d, expected %s %0d", name, reg_name, width,
                               state_names[r], W(r));
                    v = '0;
                    for (int b = 0; b < W(r); b++) begin
                        if (bits[b] == "1") v[W(r) - 1 - b] = 1'b1;
                        else if (bits[b] != "0") $fatal(1, "logic_trace: %s: %s holds %s", name, reg_name, bits);
                    end
                    reg_load(r, v);
                end
                $fclose(fd);
            endtask
        end
    endgenerate

    // clock: as benches/inc/sources.sp (rise at 10.417 ns, period 20.833 ns)
    initial begin
        #10417;
        forever begin
            clk = 1'b1;
            #10417 clk = 1'b0;
            #10416;
        end
    end

    always @(posedge clk) begin
        if (slot == nslots - 1) begin           // every slot written
            $fclose(fd_out);
            $finish;
        end
        slot <= slot + 1;
    end

    function automatic void find_next();
        next_ev = -1;
        for (int i = 0; i < NI; i++)
            for (int e = 1; e < nev[i]; e++)
                if (ev_slot[i][e] > slot && (next_ev < 0 || ev_slot[i][e] < next_ev)) next_ev = ev_slot[i][e];
    endfunction

    task automatic read_schedule(input string name);
        int fd, n, c, s;
        string line;
        fd = $fopen(name, "r");
        if (fd == 0) $fatal(1, "logic_trace: cannot read the schedule %s", name);
        for (int i = 0; i < NI; i++) begin
            if ($fgets(line, fd) == 0) $fatal(1, "logic_trace: %s: %0d lines for %0d instances", name, i, NI);
            n = $sscanf(line, "%d", c);
            if (n != 1 || c < 0 || c > 4095) $fatal(1, "logic_trace: %s: line %0d: no code", name, i + 1);
            nev[i] = 1;
            ev_slot[i][0] = 0;
            ev_code[i][0] = 12'(c);
            // the remaining pairs: scan with a cursor past each number read
            begin
                int pos, start;
                string word;
                int words [2 * MAXEV + 2];
                int nw;
                pos = 0;
                nw = 0;
                while (pos < line.len()) begin
                    while (pos < line.len() && (line[pos] == " " || line[pos] == "\t" || line[pos] == "\n" || line[pos] == "\r")) pos++;
                    start = pos;
                    while (pos < line.len() && !(line[pos] == " " || line[pos] == "\t" || line[pos] == "\n" || line[pos] == "\r")) pos++;
                    if (pos > start) begin
                        word = line.substr(start, pos - 1);
                        for (int b = 0; b < word.len(); b++)
                            if (word[b] < "0" || word[b] > "9")
                                $fatal(1, "logic_trace: %s: line %0d: %s is not a number", name, i + 1, word);
                        if (nw >= 2 * MAXEV + 1) $fatal(1, "logic_trace: %s: line %0d: more than MAXEV changes", name, i + 1);
                        words[nw] = word.atoi();
                        nw++;
                    end
                end
                if (nw % 2 != 1) $fatal(1, "logic_trace: %s: line %0d: an odd count of slot/code", name, i + 1);
                for (int e = 1; e < nw; e += 2) begin
                    s = words[e];
                    c = words[e + 1];
                    if (c > 4095) $fatal(1, "logic_trace: %s: line %0d: code %0d", name, i + 1, c);
                    if (s <= ev_slot[i][nev[i] - 1]) $fatal(1, "logic_trace: %s: line %0d: slots must increase", name, i + 1);
                    ev_slot[i][nev[i]] = s;
                    ev_code[i][nev[i]] = 12'(c);
                    nev[i]++;
                end
            end
        end
        if ($fgets(line, fd) != 0 && line.len() > 1) $fatal(1, "logic_trace: %s: more lines than %0d instances", name, NI);
        $fclose(fd);
    endtask

    initial begin
        int c, given;
        if (STEP < 0 || N3 < 0 || N2 < 0 || N1 < 0)
            $fatal(1, "logic_trace: STEP, N3, N2 and N1 must be given (-P logic_trace.NAME=VALUE)");
        if (!$value$plusargs("slots=%d", nslots) || nslots < 1) $fatal(1, "logic_trace: +slots=N is required");
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "logic_trace: +out=FILE is required");
        if ($value$plusargs("dump=%s", dump_name)) begin
            if (!$value$plusargs("dump_slot=%d", dump_slot)) $fatal(1, "logic_trace: +dump needs +dump_slot");
            void'($value$plusargs("dump_inst=%d", dump_inst));
            if (dump_inst < 0 || dump_inst >= NI || dump_slot < 0 || dump_slot >= nslots)
                $fatal(1, "logic_trace: +dump_inst or +dump_slot out of range");
        end
        loading = $value$plusargs("load=%s", load_name);
        given = 0;
        if ($value$plusargs("code=%d", c)) begin
            given++;
            for (int i = 0; i < NI; i++) begin nev[i] = 1; ev_slot[i][0] = 0; ev_code[i][0] = 12'(c); end
            if (c < 0 || c > 4095) $fatal(1, "logic_trace: +code=%0d", c);
        end
        if ($value$plusargs("first=%d", c)) begin
            given++;
            if (c < 0 || c + NI - 1 > 4095) $fatal(1, "logic_trace: +first=%0d with NI %0d", c, NI);
            for (int i = 0; i < NI; i++) begin nev[i] = 1; ev_slot[i][0] = 0; ev_code[i][0] = 12'(c + i); end
        end
        if ($value$plusargs("sched=%s", sched_name)) begin
            given++;
            read_schedule(sched_name);
        end
        if (given != 1) $fatal(1, "logic_trace: give exactly one of +code, +first, +sched");
        for (int i = 0; i < NI; i++) code[i] = ev_code[i][0];
        find_next();
        rst_n = loading ? 1'b1 : 1'b0;
        fd_out = $fopen(out_name, "w");
        if (fd_out == 0) $fatal(1, "logic_trace: cannot write %s", out_name);
        $fwrite(fd_out, "# logic_trace: rtl/meestep_logic.sv, NI %0d STEP %0d N3 %0d N2 %0d N1 %0d\n", NI, STEP, N3, N2, N1);
        if (loading) $fwrite(fd_out, "# slots %0d, start from the state %s\n", nslots, load_name);
        else         $fwrite(fd_out, "# slots %0d, start from reset (rst_n rises in slot 0)\n", nslots);
        $fwrite(fd_out, "# one line a slot, one hex digit an instance (instance 0 first): {pd, nd, fast[1:0]}\n");
    end

    // each slot: sample, then apply the schedule's changes and the reset release
    always @(negedge clk) begin
        if (slot >= 0) begin
            $fwrite(fd_out, "%h\n", bus);
            if (slot == 0 && !loading) rst_n = 1'b1;
            if (slot == next_ev) begin
                for (int i = 0; i < NI; i++)
                    for (int e = 1; e < nev[i]; e++)
                        if (ev_slot[i][e] == slot) code[i] = ev_code[i][e];
                find_next();
            end
        end
    end
endmodule

`default_nettype wire
