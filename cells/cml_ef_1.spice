* cml_ef_1 schematic, level-0 in, level-1 out

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
XQ1 VCC A Y VEE npn13G2 Nx=2
XQ2 VCC A_N Y_N VEE npn13G2 Nx=2
XR1 Y VEE VEE rppd w=1.9e-6 l=11.32e-6 b=0
XR2 Y_N VEE VEE rppd w=1.9e-6 l=11.32e-6 b=0
.ends cml_ef_1
