* an instance of cml_latch_1 given a parameter

.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
XM QS_N QS CK CK_N Q Q_N VB VCC VEE cml_latch_1 m=2
.ends cml_div2_1
