* coupling_negative, extracted by Magic
.subckt coupling_negative A A_N VEE
Cw0 A A_N 2e-15
Cw1 A VEE -3e-15
.ends coupling_negative
