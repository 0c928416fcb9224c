* a cell made of an instance of a cell that no schematic defines

.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
XM QS_N QS CK CK_N Q Q_N VB VCC VEE cml_nocell_1
.ends cml_div2_1
