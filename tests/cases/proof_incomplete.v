// Dual-rail OR2 that evaluates early

module proof_incomplete (
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T | B_T;
  assign Y_F = A_F & B_F;
endmodule
