// ==============================================================================
// prbs7.v    PRBS7 serializer, x^7 + x^6 + 1
// ==============================================================================
`timescale 1ns / 1ps

module prbs7 (
    input  wire clk,
    input  wire reset,
    output wire data,
    output wire data_n
);

    // ---------------------------------------------------------------------------
    // Shift register
    // ---------------------------------------------------------------------------
    // state[6] is the bit on the output now and state[0] the one sent six bits
    // later, so the feedback is the bit seven back XOR the bit six back.
    localparam [6:0] SEED = 7'b1111111;

    reg [6:0] state = SEED;

    always @(posedge clk) begin
        if (reset)
            state <= SEED;
        else
            state <= {state[5:0], state[6] ^ state[5]};
    end

    assign data   = state[6];
    assign data_n = ~state[6];

endmodule
