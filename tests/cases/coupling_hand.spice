* coupling_hand, extracted by Magic
.subckt coupling_hand A A_N VEE
Cw0 A A_N 2e-15
Cw1 A VEE 3e-15
Cw2 A_N VEE 1e-15
.ends coupling_hand
