* div2_reference, reference schematic of the static divide-by-2: the circuit of Fig. 1 of An
* Ultra Low-Power (<= 13.6 mW/latch) Static Frequency Divider in an InP/InGaAs DHBT Technology,
* as one flat netlist with the devices and sizes of cml_div2_1 and ideal wiring. It is written
* from the circuit and never derived from the layout or the extracted netlist.
*
* The tails are on VB_SCHEMATIC from a cml_bias_1 schematic of their own, which the characteriser
* and the bench add renamed to cml_bias_1_schematic so that it can sit beside the extracted
* cml_bias_1. It is fed from a controlled copy of VCC, so VCC carries the divider's current alone.
* The VB port is open inside, and the stated load stays on the extracted bias cell as in every
* divider bench, the same in both runs.

.subckt div2_reference CK CK_N Q Q_N VB VCC VEE
* master, transparent while CK is high
XM_XQ4A VCC CK XM_CKL VEE npn13G2 Nx=2
XM_XRL1 VCC Q_N VEE rppd w=3e-6 l=0.89e-6 b=0
XM_XQ4B VCC CK_N XM_CKL_N VEE npn13G2 Nx=2
XM_XRL2 VCC Q VEE rppd w=3e-6 l=0.89e-6 b=0

XM_XQ1 Q_N QS_N XM_DC VEE npn13G2 Nx=2
XM_XQ2 Q QS XM_DC VEE npn13G2 Nx=2
XM_XQH1 Q_N Q XM_HC VEE npn13G2 Nx=2
XM_XQH2 Q Q_N XM_HC VEE npn13G2 Nx=2

XM_XQ3A XM_DC XM_CKL XM_TAIL VEE npn13G2 Nx=2
XM_XQ3B XM_HC XM_CKL_N XM_TAIL VEE npn13G2 Nx=2

XM_XR4A XM_CKL VEE VEE rppd w=1.9e-6 l=11.32e-6 b=0
XM_XR4B VEE XM_CKL_N VEE rppd w=1.9e-6 l=11.32e-6 b=0
XM_XQT XM_TAIL VB_SCHEMATIC XM_RE VEE npn13G2 Nx=2
XM_XRE XM_RE VEE VEE rppd w=3e-6 l=0.89e-6 b=0

* slave, transparent while CK is low, its collectors crossed back to the master's data pair
XS_XQ4A VCC CK_N XS_CKL VEE npn13G2 Nx=2
XS_XRL1 VCC QS_N VEE rppd w=3e-6 l=0.89e-6 b=0
XS_XQ4B VCC CK XS_CKL_N VEE npn13G2 Nx=2
XS_XRL2 VCC QS VEE rppd w=3e-6 l=0.89e-6 b=0

XS_XQ1 QS_N Q XS_DC VEE npn13G2 Nx=2
XS_XQ2 QS Q_N XS_DC VEE npn13G2 Nx=2
XS_XQH1 QS_N QS XS_HC VEE npn13G2 Nx=2
XS_XQH2 QS QS_N XS_HC VEE npn13G2 Nx=2

XS_XQ3A XS_DC XS_CKL XS_TAIL VEE npn13G2 Nx=2
XS_XQ3B XS_HC XS_CKL_N XS_TAIL VEE npn13G2 Nx=2

XS_XR4A XS_CKL VEE VEE rppd w=1.9e-6 l=11.32e-6 b=0
XS_XR4B VEE XS_CKL_N VEE rppd w=1.9e-6 l=11.32e-6 b=0
XS_XQT XS_TAIL VB_SCHEMATIC XS_RE VEE npn13G2 Nx=2
XS_XRE XS_RE VEE VEE rppd w=3e-6 l=0.89e-6 b=0

* tail bias
EBIAS VCC_BIAS VEE VCC VEE 1
XBIAS VB_SCHEMATIC VCC_BIAS VEE cml_bias_1_schematic
.ends div2_reference
