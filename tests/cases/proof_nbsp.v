// Non-breaking space between two words of a declaration
module proof_nbsp (
    input A_T,
    input  A_F,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T;
  assign Y_F = A_F;
endmodule
