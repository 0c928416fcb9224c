* cml_buf_1 cut off in the middle of the XQT line

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XRL2 VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XQ1 Y_N A COM VEE npn13G2 Nx=2
XQ2 Y A_N COM VEE npn13G2 Nx=2
XQD COM COM TAIL VEE npn13G2 Nx=2
XQT TAIL VB R