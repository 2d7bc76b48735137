// ============================================================================
// CFGLATCH_X1.v : configuration latch, transparent while WE is high
// ============================================================================

`timescale 1ns/1ps
`celldefine
module CFGLATCH_X1 (D, WE, Q, QN);
    input  D;
    input  WE;
    output Q;
    output QN;

    reg state;

    always @(D or WE)
        if (WE)
            state = D;

    assign Q  = state;
    assign QN = ~state;
endmodule
`endcelldefine
