* coupling_no_ends, extracted by Magic
.subckt coupling_no_ends A A_N VEE
Cw0 A A_N 2e-15
Cw1 A VEE 3e-15
