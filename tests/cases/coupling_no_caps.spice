* coupling_no_caps, extracted by Magic
.subckt coupling_no_caps A A_N Y Y_N VB VCC VEE
XQ1 Y_N A com VEE npn13g2 nx=2
XQ2 Y A_N com VEE npn13g2 nx=2
Rfloat0 com 0 1e15
.ends coupling_no_caps
