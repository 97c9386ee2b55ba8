// Rails that no input can move
module proof_constant_rails (
    input  A_T,
    input  A_F,
    output Y_T,
    output Y_F
);
  assign Y_T = 1'b0;
  assign Y_F = 1'b0;
endmodule
