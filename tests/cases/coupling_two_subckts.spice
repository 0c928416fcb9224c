* coupling_two_subckts
.subckt coupling_half A A_N VEE
Cw0 A A_N 2e-15
.ends coupling_half
.subckt coupling_two_subckts A A_N VEE
X0 A A_N VEE coupling_half
Cw0 A VEE 3e-15
.ends coupling_two_subckts
