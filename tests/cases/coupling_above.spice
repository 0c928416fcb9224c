* coupling_above, extracted by Magic
.subckt coupling_above Y Y_N VCC VEE
Cw0 Y Y_N 2.001e-15
Cw1 Y VEE 3e-15
Cw2 Y_N VEE 3e-15
Cw3 VCC VEE 1e-14
.ends coupling_above
