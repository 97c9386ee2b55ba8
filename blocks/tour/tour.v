// Converter, dual-rail gate chain and flip-flop

module tour (
  a, ck, ckd, reset_b, b_t, b_f, c_t, c_f, d_t, d_f, e_t, e_f,
  f_t, f_f, g_t, g_f, h_t, h_f, i_t, i_f,
  y_t, y_f
);

  input a, ck, ckd, reset_b;
  input b_t, b_f;
  input c_t, c_f;
  input d_t, d_f;
  input e_t, e_f;
  input f_t, f_f;
  input g_t, g_f;
  input h_t, h_f;
  input i_t, i_f;
  output y_t, y_f;

  wire a_t, a_f;
  wire s1_t, s1_f, s2_t, s2_f, s3_t, s3_f, s4_t, s4_f, s5_t, s5_f, s6_t, s6_f, s7_t, s7_f, s8_t, s8_f;

  ovr_conv_1 entry (
    .D(a), .CK(ck), .CKD(ckd),
    .Y_T(a_t), .Y_F(a_f)
  );

  ovr_dxor2_1 stage1 (
    .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f),
    .Y_T(s1_t), .Y_F(s1_f)
  );

  ovr_dxor2_1 stage2 (
    .A_T(s1_t), .A_F(s1_f), .B_T(c_t), .B_F(c_f),
    .Y_T(s2_t), .Y_F(s2_f)
  );

  ovr_dxor2_1 stage3 (
    .A_T(s2_t), .A_F(s2_f), .B_T(d_t), .B_F(d_f),
    .Y_T(s3_t), .Y_F(s3_f)
  );

  ovr_dand2_1 stage4 (
    .A_T(s3_t), .A_F(s3_f), .B_T(e_t), .B_F(e_f),
    .Y_T(s4_t), .Y_F(s4_f)
  );

  ovr_dxor2_1 stage5 (
    .A_T(s4_t), .A_F(s4_f), .B_T(f_t), .B_F(f_f),
    .Y_T(s5_t), .Y_F(s5_f)
  );

  ovr_dxor2_1 stage6 (
    .A_T(s5_t), .A_F(s5_f), .B_T(g_t), .B_F(g_f),
    .Y_T(s6_t), .Y_F(s6_f)
  );

  ovr_dand2_1 stage7 (
    .A_T(s6_t), .A_F(s6_f), .B_T(h_t), .B_F(h_f),
    .Y_T(s7_t), .Y_F(s7_f)
  );

  ovr_dxor2_1 stage8 (
    .A_T(s7_t), .A_F(s7_f), .B_T(i_t), .B_F(i_f),
    .Y_T(s8_t), .Y_F(s8_f)
  );

  ovr_ddff_1 state (
    .D_T(s8_t), .D_F(s8_f), .CK(ck), .CKD(ckd), .RESET_B(reset_b),
    .Q_T(y_t), .Q_F(y_f)
  );
endmodule
