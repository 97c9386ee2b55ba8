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
    (CK => Y_T) = (0.1850, 0.1889);
    (CKD => Y_T) = (0.1606, 0.2011);
    (CK => Y_F) = (0.1861, 0.1898);
    (CKD => Y_F) = (0.1620, 0.2032);
    $setuphold(posedge CK, D, 0.3027, -0.2543);
  endspecify

endmodule
