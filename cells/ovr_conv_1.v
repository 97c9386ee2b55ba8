// Single-rail to dual-rail converter

`timescale 1ns / 1ps

module ovr_conv_1 (
    input  D,
    input  CK,
    input  CKD,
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

  // D is latched while CK is low, and both rails evaluate while CK is high
  reg S;

  always @(*)
    if (!CK)
      S = D;

  assign Y_T = CKD | (CK & S);
  assign Y_F = CKD | (CK & ~S);

endmodule
