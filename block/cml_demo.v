// demo block: a divide-by-8 chain of cml_div2_1 behind a cml_buf_4 on the clock input, a data input
// retimed on the divided clock, which the last divider's own cml_buf_1 and then a cml_buf_2 drive into
// the latch and an output follower, and emitter followers on the outputs; each row has its own VB
// net and one cml_bias_1 on it
module cml_demo (CK, CK_N, D, D_N, Q, Q_N, CK8, CK8_N);
  input CK;
  input CK_N;
  input D;
  input D_N;
  output Q;
  output Q_N;
  output CK8;
  output CK8_N;

  wire vb0, vb1, vb2;
  // SPICE names are not case sensitive, so no wire shares a port's name in another case
  wire clock, clock_n, half, half_n, quarter, quarter_n, eighth, eighth_n;
  wire tick, tick_n, retime, retime_n, data, data_n, held, held_n;

  // row 0
  cml_bias_1 u_bias0 (.VB(vb0));
  cml_buf_4 u_ck_in (.A(CK), .A_N(CK_N), .Y(clock), .Y_N(clock_n), .VB(vb0));
  cml_div2_1 u_div0 (.CK(clock), .CK_N(clock_n), .Q(half), .Q_N(half_n), .VB(vb0));

  // row 1
  cml_bias_1 u_bias1 (.VB(vb1));
  cml_div2_1 u_div1 (.CK(half), .CK_N(half_n), .Q(quarter), .Q_N(quarter_n), .VB(vb1));
  cml_buf_1 u_d_in (.A(D), .A_N(D_N), .Y(data), .Y_N(data_n), .VB(vb1));
  cml_latch_1 u_retime (.D(data), .D_N(data_n), .CK(retime), .CK_N(retime_n), .Q(held), .Q_N(held_n), .VB(vb1));

  // row 2
  cml_bias_1 u_bias2 (.VB(vb2));
  cml_div2_1 u_div2 (.CK(quarter), .CK_N(quarter_n), .Q(eighth), .Q_N(eighth_n), .VB(vb2));
  cml_buf_1 u_ck8 (.A(eighth), .A_N(eighth_n), .Y(tick), .Y_N(tick_n), .VB(vb2));
  cml_buf_2 u_ck8_drive (.A(tick), .A_N(tick_n), .Y(retime), .Y_N(retime_n), .VB(vb2));
  cml_ef_1 u_q_out (.A(held), .A_N(held_n), .Y(Q), .Y_N(Q_N), .VB(vb2));
  cml_ef_1 u_ck8_out (.A(retime), .A_N(retime_n), .Y(CK8), .Y_N(CK8_N), .VB(vb2));
endmodule
