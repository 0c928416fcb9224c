* cml_bias_2 schematic, tail bias rail VB

.subckt cml_bias_2 VB VCC VEE
* follower with a diode above it
XQC VCC VCC FC VEE npn13G2 Nx=1
XQF FC D VB VEE npn13G2 Nx=1
XRF VCC D VEE rppd w=1.5e-6 l=4.25e-6 b=0

* VB = VBE (1 + RA/RB); RA and RB are also the VB pull-down
XQD D D MC VEE npn13G2 Nx=1
XQM MC M VEE VEE npn13G2 Nx=1
XRA VB M VEE rppd w=1e-6 l=1.64e-6 b=0
XRB M VEE VEE rppd w=1e-6 l=6.6e-6 b=0
.ends cml_bias_2
