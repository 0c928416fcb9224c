* coupling_budget_no_q_n, extracted by Magic
.subckt coupling_budget_no_q_n Q VEE
Cw0 Q VEE 6e-15
Cw1 qs qs_n 3e-15
.ends coupling_budget_no_q_n
