* coupling_no_subckt, extracted by Magic
Cw0 A A_N 2e-15
Cw1 A VEE 3e-15
