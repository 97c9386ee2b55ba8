// Dual-rail AND2

`timescale 1ns / 1ps

module ovr_dand2_1 (
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F,
    output Y_T,
    output Y_F
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

  // Each rail is a sum of complete minterms of the input rails
  assign Y_T = A_T & B_T;
  assign Y_F = (A_F & B_F) | (A_F & B_T) | (A_T & B_F);

endmodule
