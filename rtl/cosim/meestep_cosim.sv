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
    logic rst_l;
    initial begin
        rst_l = 1'b1;
        #0 rst_l = 1'b0;
        #0 rst_l = din_h[12];
        forever @(din_h[12]) rst_l = din_h[12];
    end

    meestep_logic u_logic (
        .clk  (din_h[13]),
        .rst_n(rst_l),
        .code (din_h[11:0]),
        .pd   (dout[3]),
        .nd   (dout[2]),
        .fast (dout[1:0])
    );
endmodule

`default_nettype wire
