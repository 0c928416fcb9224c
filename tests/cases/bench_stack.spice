* device-level stubs of cml_buf_1 and cml_bias_1 with the real instance and net names

.model npn_stub npn is=1e-16 bf=1e6

* the transistor stands apart from c, b and e and carries bn volts as milliamps,
* so that its current and the nets around it are set independently
.subckt npn13G2 c b e bn
gforce 0 collector bn 0 1m
Qnpn13g2 collector collector 0 npn_stub
.ends npn13G2

* Y is fixed, Y_N follows A_N, so xbuf and xload see different levels
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop}
byn Y_N VEE v = v(A_N) - {buf_y_n_drop}
vcom COM VEE {buf_com}
vtail TAIL VEE {buf_tail}
vre RE VEE {buf_re}

* collector currents in mA
vq1 q1_ma VEE {buf_q1_ma}
vq2 q2_ma VEE {buf_q2_ma}
vqd qd_ma VEE {buf_qd_ma}
vqt qt_ma VEE {buf_qt_ma}

XQ1 Y_N A COM q1_ma npn13G2
XQ2 Y A_N COM q2_ma npn13G2
XQD COM COM TAIL qd_ma npn13G2
XQT TAIL VB RE qt_ma npn13G2
.ends cml_buf_1

.subckt cml_bias_1 VB VCC VEE
vvb VB VEE {bias_vb}
vfc FC VEE {bias_fc}
vd D VEE {bias_d}
vmc MC VEE {bias_mc}
vm M VEE {bias_m}

vqc qc_ma VEE {bias_qc_ma}
vqf qf_ma VEE {bias_qf_ma}
vqd qd_ma VEE {bias_qd_ma}
vqm qm_ma VEE {bias_qm_ma}

XQC VCC VCC FC qc_ma npn13G2
XQF FC D VB qf_ma npn13G2
XQD D D MC qd_ma npn13G2
XQM MC M VEE qm_ma npn13G2
.ends cml_bias_1
