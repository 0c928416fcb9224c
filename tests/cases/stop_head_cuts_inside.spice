* cml_buf_1 with a VCC to VEE resistor whose 0.7999 mA fits the two Via1 cuts of its head straps

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XRL2 VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XQ1 Y_N A COM VEE npn13G2 Nx=2
XQ2 Y A_N COM VEE npn13G2 Nx=2
XQD COM COM TAIL VEE npn13G2 Nx=2
XQT TAIL VB RE VEE npn13G2 Nx=2
XRE RE VEE VEE rppd w=3e-6 l=0.89e-6 b=0
XRX VCC VEE VEE rppd w=0.7e-6 l=11.73e-6 b=0
.ends cml_buf_1
