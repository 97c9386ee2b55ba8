// Dual-rail buffer without B_F

module proof_unpaired (
    input  A_T,
    input  A_F,
    input  B_T,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T & B_T;
  assign Y_F = A_F;
endmodule
