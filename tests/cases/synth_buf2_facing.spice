* cml_buf_2 with slice B's loads and pair in the opposite order: the synthesiser draws it (channel
* placement, 36.00 um) with Via2 cuts closer than V2.b (0.22 um) at x = 21.327 um, y = 26.4 um to
* 27.4 um (signoff run --only drc of 2026-12-24); kept as the case of that fault, which is open

.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
* slice A
XRL1A VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XRL2A VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XQ1A Y_N A COMA VEE npn13G2 Nx=2
XQ2A Y A_N COMA VEE npn13G2 Nx=2
XQDA COMA COMA TAILA VEE npn13G2 Nx=2
XQTA TAILA VB REA VEE npn13G2 Nx=2
XREA REA VEE VEE rppd w=3e-6 l=0.89e-6 b=0
* slice B
XRL2B VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0
XRL1B VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0
XQ2B Y A_N COMB VEE npn13G2 Nx=2
XQ1B Y_N A COMB VEE npn13G2 Nx=2
XQDB COMB COMB TAILB VEE npn13G2 Nx=2
XQTB TAILB VB REB VEE npn13G2 Nx=2
XREB REB VEE VEE rppd w=3e-6 l=0.89e-6 b=0
.ends cml_buf_2
