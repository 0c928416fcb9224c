* cml_buf_1 stub that drives Y alone and never reads A_N, so the nets on Y_N and A_N vanish;
* the latch and follower read only their true inputs, as that net is missing for them too

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(VCC) - 0.1 - v(A))
.ends cml_buf_1

* the buffer's drives as cml_buf_1 here
.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(VCC) - 0.1 - v(A))
.ends cml_buf_2

.subckt cml_buf_4 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(VCC) - 0.1 - v(A))
.ends cml_buf_4

.subckt cml_bias_1 VB VCC VEE
vvb VB VEE {bias_vb}
.ends cml_bias_1

.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
bq Q VEE v = v(VCC) - {latch_q_drop} * u(v(VCC) - 0.1 - v(D))
bqn Q_N VEE v = v(VCC) - {latch_q_n_drop} * u(v(D) - v(VCC) + 0.1)
.ends cml_latch_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {ef_vbe} - {ef_y_drop} * u(v(VCC) - 0.1 - v(A))
byn Y_N VEE v = v(VCC) - {ef_vbe} - {ef_y_n_drop} * u(v(A) - v(VCC) + 0.1)
.ends cml_ef_1

* the divider stub toggles on a 2 ns period from 0.5 ns, as the swing bench's 1 GHz clock divided by 2
.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
bq Q VEE v = v(VCC) - {div_q_drop} * u(sin(pi * (time - 0.5e-9) / 1e-9))
bqn Q_N VEE v = v(VCC) - {div_q_n_drop} * u(-sin(pi * (time - 0.5e-9) / 1e-9))
rqs qs VEE 1k
rqsn qs_n VEE 1k
.ends cml_div2_1
