// meestep_codesync: CODE[11:0] into the clk domain.
// CODE is a parallel input with no strobe. Two flip-flops a bit (s1, s2) synchronise it; a
// third register (s3) holds the previous synchronised sample, and a value is accepted only
// when two successive synchronised samples agree (s2 == s3). A code whose bits change with
// skew across a sampling edge is thus never taken as a value it held for fewer than two
// samples. Reset clears every register to mid-scale, 2048, the code whose output equals VREF
// (the output held during reset), so the first accepted code after reset is a step from it.
`default_nettype none

module meestep_codesync #(
    parameter int          W     = 12,
    parameter logic [W-1:0] RESET = 12'd2048
) (
    input  wire         clk,
    input  wire         rst_n,   // internal reset, asserted asynchronously
    input  wire [W-1:0] code,    // asynchronous parallel input
    output logic [W-1:0] acc     // accepted code
);
    logic [W-1:0] s1, s2, s3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1  <= RESET;
            s2  <= RESET;
            s3  <= RESET;
            acc <= RESET;
        end else begin
            s1 <= code;              // may go metastable; resolved by s2
            s2 <= s1;
            s3 <= s2;
            if (s2 == s3)            // two successive synchronised samples agree
                acc <= s3;
        end
    end
endmodule

`default_nettype wire
