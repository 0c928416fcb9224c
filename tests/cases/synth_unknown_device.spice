* cml_buf_1 with a MOS device in place of XQ2

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XRL2 VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XQ1 Y_N A COM VEE npn13G2 Nx=2
XM2 Y A_N COM VEE sg13_lv_nmos w=1u l=0.13u
XQD COM COM TAIL VEE npn13G2 Nx=2
XQT TAIL VB RE VEE npn13G2 Nx=2
XRE RE VEE VEE rppd w=3e-6 l=0.89e-6 b=0
.ends cml_buf_1
