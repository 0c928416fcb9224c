* coupling_fields, extracted by Magic
.subckt coupling_fields A A_N VEE
Cw0 A A_N 2e-15
Cw1 A VEE
Cw2 A_N VEE 1e-15
.ends coupling_fields
