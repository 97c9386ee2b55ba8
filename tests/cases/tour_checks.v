// Tour check netlists

module single (a_t, a_f, b_t, b_f, y_t, y_f);
  input a_t, a_f, b_t, b_f;
  output y_t, y_f;

  ovr_dxor2_1 left (
    .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f),
    .Y_T(y_t), .Y_F(y_f)
  );
endmodule

module chain (a_t, a_f, b_t, b_f, c_t, c_f, y_t, y_f);
  input a_t, a_f, b_t, b_f, c_t, c_f;
  output y_t, y_f;
  wire s_t, s_f;

  ovr_dxor2_1 left (
    .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f),
    .Y_T(s_t), .Y_F(s_f)
  );

  ovr_dxor2_1 right (
    .A_T(s_t), .A_F(s_f), .B_T(c_t), .B_F(c_f),
    .Y_T(y_t), .Y_F(y_f)
  );
endmodule

module buffered (a_t, a_f, b_t, b_f, c_t, c_f, y_t, y_f);
  input a_t, a_f, b_t, b_f, c_t, c_f;
  output y_t, y_f;
  wire s_t, s_f, k_t;

  ovr_dxor2_1 left (
    .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f),
    .Y_T(s_t), .Y_F(s_f)
  );

  sky130_fd_sc_hd__buf_1 kit (.A(s_t), .X(k_t));

  ovr_dxor2_1 right (
    .A_T(k_t), .A_F(s_f), .B_T(c_t), .B_F(c_f),
    .Y_T(y_t), .Y_F(y_f)
  );
endmodule

module empty ();
endmodule
