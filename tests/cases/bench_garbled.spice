* logic-level stubs of cml_buf_1 and cml_bias_1, cut off in the middle of a line

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {buf_y_n_dr
