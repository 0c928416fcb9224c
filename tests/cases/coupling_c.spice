* coupling_c, extracted by Magic
.subckt coupling_c CK CK_N Q Q_N VB VCC VEE
X0 VCC Q VEE rppd l=0.89u w=3u b=0
X1 VCC Q_N VEE rppd l=0.89u w=3u b=0
XM_XQ4A VCC CK xm_ckl VEE npn13g2 nx=2
XM_XQ4B VCC CK_N XM_CKL_N VEE npn13g2 nx=2
XM_XQ1 Q_N qs_n dc VEE npn13g2 nx=2
XM_XQ2 Q qs dc VEE npn13g2 nx=2
Cw0 CK CK_N 9.95922e-15
Cw1 CK VEE 1e-15
Cw2 CK_N VEE 0.0000000000000015
Cw3 Q Q_N 2.5e-15
Cw4 Q VEE 4e-15
Cw5 Q_N VEE 3.5f
Cw6 Q qs 1e-16
Cw7 qs qs_n 8.02355e-15
Cw8 xm_ckl XM_CKL_N 2.035e-17
Cw9 xm_ckl vee 1e-15
Cw10 XM_CKL_N VEE 2E-15
Cw11 dc_n VEE 1e-15
Cw12 VB VEE 1.85547e-14
Rfloat0 dc_n 0 1e15
.ends coupling_c
