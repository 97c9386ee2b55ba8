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

  // Delays from lib/ovrail__tt_025C_1v80.lib at 0.12 ns and 0.0045 pF, written by ovrail.char
  specify
    (CK => Y_T) = (0.1834, 0.1849);
    (CKD => Y_T) = (0.1527, 0.1905);
    (CK => Y_F) = (0.1846, 0.1859);
    (CKD => Y_F) = (0.1526, 0.1905);
  endspecify

endmodule
