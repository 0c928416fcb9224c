* cml_buf_2 schematic, level-0 in and out: 2 slices of cml_buf_1 with their inputs and outputs
* joined. Each slice keeps its own pair, series diode, unit tail, emitter resistor and two
* 100 ohm loads, so the swing stays that of cml_buf_1 and the output resistance is 50 ohm. The
* loads of one output are in parallel, and the synthesiser shares the output's current among them.
* Slice B lists its loads and pair in the opposite order, so that the two slices face each other
* with the same output and each output's tracks overlap the other's less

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
