// Dual-rail flip-flop with asynchronous reset

`timescale 1ns / 1ps

module ovr_ddff_1 (
    input  D_T,
    input  D_F,
    input  CK,
    input  CKD,
    input  RESET_B,
    output Q_T,
    output Q_F
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

  // One state bit a branch, because the circuit has one: D = (1, 1) at CKD rise stores (1, 1)
  reg S_T;
  reg S_F;

  // Reset leaves the code for 0
  always @(posedge CKD or negedge RESET_B)
    if (!RESET_B) begin
      S_T <= 1'b0;
      S_F <= 1'b1;
    end else begin
      S_T <= D_T;
      S_F <= D_F;
    end

  assign Q_T = CKD | (CK & S_T);
  assign Q_F = CKD | (CK & S_F);

  // Delays from lib/ovrail__tt_025C_1v80.lib at 0.12 ns and 0.0045 pF, written by ovrail.char
  specify
    (CK => Q_T) = (0.1929, 0.1923);
    (CKD => Q_T) = (0.1832, 0.2404);
    (RESET_B => Q_T) = (0.3776);
    (CK => Q_F) = (0.1927, 0.1923);
    (CKD => Q_F) = (0.1817, 0.2362);
    (RESET_B => Q_F) = (0.3394);
    $setuphold(posedge CKD, D_T, 0.3739, -0.1205);
    $setuphold(posedge CKD, D_F, 0.4052, -0.1024);
  endspecify

endmodule
