* coupling_rc, extracted by Magic
.subckt coupling_rc Q Q_N VCC VEE
X0 VCC Q__Qn1 VEE rppd l=0.89u w=3u b=0 postsim=1
X1 VCC Q_N__Q_Nn1 VEE rppd l=0.89u w=3u b=0 postsim=1
XQ1 Q_N__Q_Nn2 qs__qsn1 dc VEE npn13g2 nx=2
XQ2 Q__a_3_4n2 qs_n__qs_nt1 dc VEE npn13g2 nx=2
Rw0 Q Q__Qn1 3.2
Rw1 Q Q__a_3_4n2 1.5
Rw2 Q_N Q_N__Q_Nn1 3.2
Rw3 Q_N Q_N__Q_Nn2 1.5
Rw4 qs qs__qsn1 0.8
Rw5 qs_n qs_n__qs_nt1 0.8
Cw0 Q Q_N 1e-15
Cw1 Q Q_N__Q_Nn1 1e-15
Cw2 Q__Qn1 Q_N__Q_Nn1 1e-15
Cw3 Q__a_3_4n2 Q_N 5e-16
Cw4 Q VEE 2e-15
Cw5 Q__Qn1 VEE 2e-15
Cw6 Q_N__Q_Nn2 VEE 1e-15
Cw7 Q_N VCC 5e-16
Cw8 qs qs_n__qs_nt1 1.5e-15
Cw9 qs__qsn1 qs_n 1.5e-15
Cw10 qs__qsn1 VEE 2.25e-15
Cw11 qs_n__qs_nt1 Q__a_3_4n2 2.5e-16
.ends coupling_rc
