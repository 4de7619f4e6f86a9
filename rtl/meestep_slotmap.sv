// meestep_slotmap: six-slot differential PWM masks for one frame.
// k = Y + 3 slots high on P and 6 - k on N. P - N is symmetric about the frame centre for
// every Y: an even count is centred (slots taken in the order 2, 3, 1, 4, 0, 5), an odd count
// starts at slot 0 (P = slots 0..k-1, N = slots 0..5-k). Bit i of a mask is slot i.
`default_nettype none

module meestep_slotmap (
    input  wire signed [2:0] y,
    output logic       [5:0] pmask,
    output logic       [5:0] nmask
);
    function automatic logic [5:0] slots(input logic [2:0] k);
        case (k)
            3'd0:    slots = 6'b000000;
            3'd1:    slots = 6'b000001;   // odd: from slot 0
            3'd2:    slots = 6'b001100;   // even: 2,3
            3'd3:    slots = 6'b000111;   // odd: 0..2
            3'd4:    slots = 6'b011110;   // even: 2,3,1,4
            3'd5:    slots = 6'b011111;   // odd: 0..4
            3'd6:    slots = 6'b111111;
            default: slots = 6'b000000;
        endcase
    endfunction

    logic [2:0] k;
    always_comb begin
        k     = 3'(y + 3'sd3);
        pmask = slots(k);
        nmask = slots(3'd6 - k);
    end
endmodule

`default_nettype wire
