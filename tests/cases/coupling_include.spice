* coupling_include
.subckt coupling_include A A_N VEE
.include coupling_hand.spice
Cw0 A A_N 2e-15
.ends coupling_include
