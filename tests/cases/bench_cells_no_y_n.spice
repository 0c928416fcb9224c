* cml_buf_1 stub that drives Y alone and never reads A_N, so the nets on Y_N and A_N vanish

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(VCC) - 0.1 - v(A))
.ends cml_buf_1

.subckt cml_bias_1 VB VCC VEE
vvb VB VEE {bias_vb}
.ends cml_bias_1
