* a cell that contains itself through a second subcircuit of the same file

.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
XM CK CK_N Q Q_N VB VCC VEE inner_loop
.ends cml_div2_1

.subckt inner_loop CK CK_N Q Q_N VB VCC VEE
XI CK CK_N Q Q_N VB VCC VEE cml_div2_1
.ends inner_loop
