// Rail model whose specify block never ends
module proof_open_specify (
    input  A_T,
    input  A_F,
    output Y_T,
    output Y_F
);
  assign Y_T = A_T;
  assign Y_F = A_F;
  specify
    (A_T => Y_T) = (0.1, 0.1);
endmodule
