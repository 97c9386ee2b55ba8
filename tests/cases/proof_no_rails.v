// Module without ports
module proof_no_rails ();
endmodule
