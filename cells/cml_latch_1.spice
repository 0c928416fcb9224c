* cml_latch_1 schematic, D latch, transparent while CK is high

.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
* clock followers and loads, level 0 to level 1
XQ4A VCC CK CKL VEE npn13G2 Nx=2
XRL1 VCC Q_N VEE rppd w=3e-6 l=0.89e-6 b=0
XQ4B VCC CK_N CKL_N VEE npn13G2 Nx=2
XRL2 VCC Q VEE rppd w=3e-6 l=0.89e-6 b=0

* data pair and cross-coupled hold pair
XQ1 Q_N D DC VEE npn13G2 Nx=2
XQ2 Q D_N DC VEE npn13G2 Nx=2
XQH1 Q_N Q HC VEE npn13G2 Nx=2
XQH2 Q Q_N HC VEE npn13G2 Nx=2

* clock pair
XQ3A DC CKL TAIL VEE npn13G2 Nx=2
XQ3B HC CKL_N TAIL VEE npn13G2 Nx=2

* follower pull-downs and the unit tail
XR4A CKL VEE VEE rppd w=1.9e-6 l=11.32e-6 b=0
XR4B VEE CKL_N VEE rppd w=1.9e-6 l=11.32e-6 b=0
XQT TAIL VB RE VEE npn13G2 Nx=2
XRE RE VEE VEE rppd w=3e-6 l=0.89e-6 b=0
.ends cml_latch_1
