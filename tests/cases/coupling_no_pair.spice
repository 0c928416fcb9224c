* coupling_no_pair, extracted by Magic
.subckt coupling_no_pair VB VCC VEE
Cw0 VB VEE 2.9307e-16
Cw1 VCC VEE 6.2938e-16
.ends coupling_no_pair
