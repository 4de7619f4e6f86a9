// meestep_cosim: meestep_logic for ngspice's d_cosim code model (Icarus Verilog, "ivlng").
// Simulation only; it instantiates meestep_logic unchanged.
//
// One input vector and one output vector, so that no tool can reorder the ports; the shim maps
// XSPICE vector element 0 to a vector's most significant bit, so the instance line
//   a1 [CLK RST_N CODE11 ... CODE0] [PD ND FAST1 FAST0] model
// reads left to right as din[13:0] and dout[3:0] below.
//
// The adc_bridges in front (thresholds 0.3 and 0.7 of VDDD) give X between their thresholds,
// and in Verilog 0->X->1 is two rising edges. Each input bit therefore keeps its last 0 or 1
// while it is X: a Schmitt trigger whose thresholds are the bridge's (a rise is seen at 0.7,
// a fall at 0.3 of VDDD).
//
// The timescale sets the shim's time step: 1 ps, well below the bench's 100 ps edges.
//
// Settled start (bench code, simulation only): with the plusarg +state=FILE in the model's
// sim_args (ngspice's ivlng shim hands sim_args to vvp as its argument vector), the logic starts
// from the registers in FILE instead of the power-on clear: a dump of tools/logic_trace.sv (one
// line a register, "NAME WIDTH BITS", in that file's order), loaded at time 0. The bench then
// holds RST_N high from time 0. A state that is asked for and cannot be read, or does not match
// the logic's registers, stops the run with $fatal (a FATAL line that the benches' log check
// fails on) and drives the outputs X.
`timescale 1ps / 1ps
`default_nettype none

module meestep_cosim (
    input  wire [13:0] din,    // {clk, rst_n, code[11:0]}
    output wire [3:0]  dout    // {pd, nd, fast[1:0]}
);
    logic [13:0] din_h = '0;        // d_cosim starts every input at 0

    always @(din)
        for (int i = 0; i < 14; i++)
            if (din[i] === 1'b0 || din[i] === 1'b1) din_h[i] = din[i];

    // Power-on clear, simulation only: at time 0, once every process waits on its events (#0),
    // the logic's rst_n falls, and it then follows RST_N. The logic thus starts from its reset
    // state even in a bench that holds RST_N high from time 0 (its registers would otherwise
    // stay X, and PD/ND silently at 0).
    logic  rst_l;
    string state;
    bit    bad = 1'b0;
    initial begin
        rst_l = 1'b1;
        if ($value$plusargs("state=%s", state)) begin
            #0 load_state(state);
            wait (din_h[12] === 1'b1);      // RST_N, high from time 0 in such a bench
        end else begin
            #0 rst_l = 1'b0;
            #0 rst_l = din_h[12];
        end
        forever @(din_h[12]) rst_l = din_h[12];
    end

    // the registers of meestep_logic, in the order of tools/logic_trace.sv's dump
    localparam int NREG = 20;
    string NAMES [NREG] = '{"rs1", "rst_i", "cnt", "pd", "nd", "u_sync.s1", "u_sync.s2",
        "u_sync.s3", "u_sync.acc", "u_mash.w", "u_mash.f2", "u_mash.g2", "u_mash.c1_1",
        "u_mash.c1_2", "u_mash.c2", "u_mash.y", "u_fast.last", "u_fast.jump", "u_fast.rem",
        "u_fast.fast"};

    function automatic int width(input int r);
        case (r)
            0: return $bits(u_logic.rs1);          1: return $bits(u_logic.rst_i);
            2: return $bits(u_logic.cnt);          3: return $bits(u_logic.pd);
            4: return $bits(u_logic.nd);           5: return $bits(u_logic.u_sync.s1);
            6: return $bits(u_logic.u_sync.s2);    7: return $bits(u_logic.u_sync.s3);
            8: return $bits(u_logic.u_sync.acc);   9: return $bits(u_logic.u_mash.w);
            10: return $bits(u_logic.u_mash.f2);   11: return $bits(u_logic.u_mash.g2);
            12: return $bits(u_logic.u_mash.c1_1); 13: return $bits(u_logic.u_mash.c1_2);
            14: return $bits(u_logic.u_mash.c2);   15: return $bits(u_logic.u_mash.y);
            16: return $bits(u_logic.u_fast.last); 17: return $bits(u_logic.u_fast.jump);
            18: return $bits(u_logic.u_fast.rem);  19: return $bits(u_logic.u_fast.fast);
            default: return 0;
        endcase
    endfunction

    task automatic set_reg(input int r, input logic [63:0] v);
        case (r)
            0:  u_logic.rs1 = v[0];
            1:  u_logic.rst_i = v[0];
            2:  u_logic.cnt = v[$bits(u_logic.cnt) - 1:0];
            3:  u_logic.pd = v[0];
            4:  u_logic.nd = v[0];
            5:  u_logic.u_sync.s1 = v[11:0];
            6:  u_logic.u_sync.s2 = v[11:0];
            7:  u_logic.u_sync.s3 = v[11:0];
            8:  u_logic.u_sync.acc = v[11:0];
            9:  u_logic.u_mash.w = v[$bits(u_logic.u_mash.w) - 1:0];
            10: u_logic.u_mash.f2 = v[$bits(u_logic.u_mash.f2) - 1:0];
            11: u_logic.u_mash.g2 = v[$bits(u_logic.u_mash.g2) - 1:0];
            12: u_logic.u_mash.c1_1 = v[2:0];
            13: u_logic.u_mash.c1_2 = v[2:0];
            14: u_logic.u_mash.c2 = v[0];
            15: u_logic.u_mash.y = v[2:0];
            16: u_logic.u_fast.last = v[11:0];
            17: u_logic.u_fast.jump = v[0];
            18: u_logic.u_fast.rem = v[$bits(u_logic.u_fast.rem) - 1:0];
            19: u_logic.u_fast.fast = v[1:0];
            default: ;
        endcase
    endtask

    task automatic fail(input string why);
        bad = 1'b1;
        $fatal(1, "meestep_cosim: the state %s: %s", state, why);
    endtask

    task automatic load_state(input string name);
        int fd, n, w;
        string line, reg_name, bits;
        logic [63:0] v;
        fd = $fopen(name, "r");
        if (fd == 0) begin
            fail("cannot be read");
            return;
        end
        n = $fgets(line, fd);
        if (n == 0 || line.substr(0, 0) != "#") begin
            fail("no header line");
            return;
        end
        for (int r = 0; r < NREG; r++) begin
            n = $fscanf(fd, "%s %d %s\n", reg_name, w, bits);
            if (n != 3 || reg_name != NAMES[r] || w != width(r) || bits.len() != w) begin
                fail($sformatf("register %0d is not %s of %0d bits", r, NAMES[r], width(r)));
                return;
            end
            v = '0;
            for (int b = 0; b < w; b++) begin
                if (bits[b] == "1") v[w - 1 - b] = 1'b1;
                else if (bits[b] != "0") begin
                    fail($sformatf("%s holds %s", NAMES[r], bits));
                    return;
                end
            end
            set_reg(r, v);
        end
        $fclose(fd);
    endtask

    wire       pd, nd;
    wire [1:0] fast;
    meestep_logic u_logic (
        .clk  (din_h[13]),
        .rst_n(rst_l),
        .code (din_h[11:0]),
        .pd   (pd),
        .nd   (nd),
        .fast (fast)
    );
    assign dout = bad ? 4'bxxxx : {pd, nd, fast};
endmodule

`default_nettype wire
