`timescale 1fs / 1fs
// meestep_model: the real-number model of meestep. The logic's RTL itself (rtl/meestep_logic.sv,
// unchanged) drives the analog half's state equations (meestep_analog.sv).
//
// Ports are the IP's digital ones; VOUT is the real `vout` (V), read hierarchically
// (model.vout), with the event `model.sampled` after its update at each CLK rise. The analog
// parameters come from the file named by the plusarg +model_params=FILE (benches/model.py writes
// it from block simulations at its corner); with none, meestep_analog's typical values hold.
`default_nettype none

module meestep_model (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [11:0] code,
    output wire        pd,
    output wire        nd,
    output wire [1:0]  fast
);
    meestep_logic u_logic (                       // the RTL's own parameters: no copy to drift
        .clk(clk), .rst_n(rst_n), .code(code), .pd(pd), .nd(nd), .fast(fast));

    meestep_analog u_analog (.run(1'b1), .clk(clk), .rst_n(rst_n), .pd(pd), .nd(nd), .fast(fast));

    real  vout;
    event sampled;
    always @(u_analog.sampled) begin
        vout = u_analog.vout;
        ->sampled;
    end
endmodule

`default_nettype wire
