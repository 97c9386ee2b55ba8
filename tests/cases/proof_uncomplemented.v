// Dual-rail AND2 with equal rails

module proof_uncomplemented (
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T & B_T;
  assign Y_F = A_T & B_T;
endmodule
