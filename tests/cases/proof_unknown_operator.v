// Dual-rail XOR2 written with ^

module proof_unknown_operator (
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T ^ B_T;
  assign Y_F = (A_T & B_T) | (A_F & B_F);
endmodule
