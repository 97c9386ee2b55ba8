// Input rails and no output
module proof_no_outputs (
    input  A_T,
    input  A_F
);
endmodule
