* logic-level stubs of cml_buf_1, cml_buf_2 and cml_buf_4 (at the levels of cml_buf_1), cml_bias_1,
* cml_latch_1, cml_ef_1 and cml_div2_1, levels from .param buf_y_drop, buf_y_n_drop, bias_vb,
* latch_q_drop, latch_q_n_drop, ef_vbe, ef_y_drop, ef_y_n_drop, div_q_drop, div_q_n_drop

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {buf_y_n_drop} * u(v(A) - v(A_N))
.ends cml_buf_1

.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {buf_y_n_drop} * u(v(A) - v(A_N))
.ends cml_buf_2

.subckt cml_buf_4 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {buf_y_n_drop} * u(v(A) - v(A_N))
.ends cml_buf_4

.subckt cml_bias_1 VB VCC VEE
vvb VB VEE {bias_vb}
.ends cml_bias_1

.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
bq Q VEE v = v(VCC) - {latch_q_drop} * u(v(D_N) - v(D))
bqn Q_N VEE v = v(VCC) - {latch_q_n_drop} * u(v(D) - v(D_N))
.ends cml_latch_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {ef_vbe} - {ef_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {ef_vbe} - {ef_y_n_drop} * u(v(A) - v(A_N))
.ends cml_ef_1

* the divider stub toggles on a 2 ns period from 0.5 ns, as the swing bench's 1 GHz clock divided by 2
.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
bq Q VEE v = v(VCC) - {div_q_drop} * u(sin(pi * (time - 0.5e-9) / 1e-9))
bqn Q_N VEE v = v(VCC) - {div_q_n_drop} * u(-sin(pi * (time - 0.5e-9) / 1e-9))
rqs qs VEE 1k
rqsn qs_n VEE 1k
.ends cml_div2_1
