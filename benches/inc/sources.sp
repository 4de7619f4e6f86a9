* meestep benches: the sources shared by the whole-circuit benches.
* Supplies from {vdd} (VDDA) and {vddd} (the logic); VREF through 50 ohm; CLK (48 MHz) and RST_N
* through 50 ohm with 100 ps edges. RST_N is low for the first 30 ns: the logic and the retiming
* flip-flops start cleared.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFS vref_s 0 {vref}
RREF vref_s vref 50
VCLK clk_s 0 pulse(0 {vddd} 10.4167n 100p 100p 10.3167n 20.8333n)
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 30n 0 30.1n {vddd})
RRST rst_s rst_n 50
