// ============================================================================
// MUX4C_X1.v : 4:1 routing multiplexer, encoded selects
// ============================================================================

`timescale 1ns/1ps
`celldefine
module MUX4C_X1 (A0, A1, A2, A3, S0, S1, X);
    input  A0;
    input  A1;
    input  A2;
    input  A3;
    input  S0;
    input  S1;
    output X;

    assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
`endcelldefine
