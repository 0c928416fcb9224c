* stubs for the ef bench: cml_buf_1 switches at once, and cml_ef_1 lags through an RC of
* ef_tau seconds and crosses where its filtered input A - A_N passes ef_offset volts

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop} * u(v(A_N) - v(A))
byn Y_N VEE v = v(VCC) - {buf_y_n_drop} * u(v(A) - v(A_N))
.ends cml_buf_1

.subckt cml_bias_1 VB VCC VEE
vvb VB VEE {bias_vb}
.ends cml_bias_1

* Y - Y_N is (ef_y_gain + ef_y_n_gain) (v(X) - ef_offset)
.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
bin in VEE v = v(A) - v(A_N)
rx in X 1k
cx X VEE {ef_tau / 1000}
by Y VEE v = v(VCC) - 1 + {ef_y_gain} * (v(X) - {ef_offset})
byn Y_N VEE v = v(VCC) - 1 - {ef_y_n_gain} * (v(X) - {ef_offset})
.ends cml_ef_1
