* coupling_budget_q, extracted by Magic
.subckt coupling_budget_q CK CK_N Q Q_N VB VCC VEE
Cw0 Q Q_N 4e-15
Cw1 Q VEE 6e-15
Cw2 Q_N VEE 5e-15
Cw3 qs qs_n 3e-15
Cw4 qs VEE 5e-15
Cw5 qs_n VEE 6e-15
Cw6 CK CK_N 9e-15
.ends coupling_budget_q
