* coupling_last_larger, extracted by Magic
.subckt coupling_last_larger A A_N B B_N VEE
Cw0 A A_N 2e-15
Cw1 A VEE 1e-15
Cw2 A_N VEE 1e-15
Cw3 B B_N 3.5e-15
Cw4 B VEE 1e-15
Cw5 B_N VEE 1e-15
.ends coupling_last_larger
