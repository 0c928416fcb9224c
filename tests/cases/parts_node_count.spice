* an instance of cml_latch_1 with one node too few

.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
XM QS_N QS CK CK_N Q Q_N VB VCC cml_latch_1
.ends cml_div2_1
