* two slices of cml_buf_1 joined at their outputs, each Y load exactly as wide as its share of 7.2 mA needs

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
XRL1A VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XRL2A VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XQ1A Y_N A COMA VEE npn13G2 Nx=2
XQ2A Y A_N COMA VEE npn13G2 Nx=2
XQDA COMA COMA TAILA VEE npn13G2 Nx=2
XQTA TAILA VB REA VEE npn13G2 Nx=2
XREA REA VEE VEE rppd w=3e-6 l=0.89e-6 b=0
XRL1B VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XRL2B VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XQ1B Y_N A COMB VEE npn13G2 Nx=2
XQ2B Y A_N COMB VEE npn13G2 Nx=2
XQDB COMB COMB TAILB VEE npn13G2 Nx=2
XQTB TAILB VB REB VEE npn13G2 Nx=2
XREB REB VEE VEE rppd w=3e-6 l=0.89e-6 b=0
.ends cml_buf_1
