* logic-level stubs of cml_buf_1 and cml_bias_1, levels from .param buf_y_drop, buf_y_n_drop, bias_vb

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {buf_y_n_drop} * u(v(A) - v(A_N))
.ends cml_buf_1

.subckt cml_bias_1 VB VCC VEE
vvb VB VEE {bias_vb}
.ends cml_bias_1
