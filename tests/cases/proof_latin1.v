// Comment in Latin-1: café
module proof_latin1 (
    input  A_T,
    input  A_F,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T;
  assign Y_F = A_F;
endmodule
