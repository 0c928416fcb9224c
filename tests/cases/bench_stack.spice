* device-level stubs of cml_buf_1, cml_buf_2, cml_buf_4, cml_bias_1, cml_latch_1, cml_ef_1 and
* cml_div2_1 with the real instance and net names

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

* cml_buf_2: its devices and inner nets as signoff extract names them, every slice at the levels of
* cml_buf_1 and carrying no current
.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop}
byn Y_N VEE v = v(A_N) - {buf_y_n_drop}
v0 emitter VEE {buf_tail}
v1 emitter_ VEE {buf_com}
v2 emitter__ VEE {buf_re}
v3 emitter___ VEE {buf_tail}
v4 emitter____ VEE {buf_com}
v5 emitter_____ VEE {buf_re}
vnone none VEE 0
X6 Y A_N emitter____ none npn13G2
X7 emitter____ emitter____ emitter___ none npn13G2
X8 Y_N A emitter____ none npn13G2
X9 Y_N A emitter_ none npn13G2
X10 emitter_ emitter_ emitter none npn13G2
X11 Y A_N emitter_ none npn13G2
X12 emitter VB emitter__ none npn13G2
X13 emitter___ VB emitter_____ none npn13G2
.ends cml_buf_2

* cml_buf_4: its devices and inner nets as signoff extract names them, every slice at the levels of
* cml_buf_1 and carrying no current
.subckt cml_buf_4 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(VCC) - {buf_y_drop}
byn Y_N VEE v = v(A_N) - {buf_y_n_drop}
v0 emitter VEE {buf_re}
v1 emitter_ VEE {buf_com}
v2 emitter__ VEE {buf_tail}
v3 emitter___ VEE {buf_re}
v4 emitter____ VEE {buf_com}
v5 emitter_____ VEE {buf_com}
v6 emitter______ VEE {buf_re}
v7 emitter_______ VEE {buf_tail}
v8 emitter________ VEE {buf_com}
v9 emitter_________ VEE {buf_re}
v10 emitter__________ VEE {buf_tail}
v11 emitter___________ VEE {buf_tail}
vnone none VEE 0
X12 emitter__ VB emitter none npn13G2
X13 emitter________ emitter________ emitter__________ none npn13G2
X14 emitter_______ VB emitter___ none npn13G2
X15 emitter__________ VB emitter_________ none npn13G2
X16 emitter_ emitter_ emitter__ none npn13G2
X17 Y A_N emitter____ none npn13G2
X18 Y_N A emitter____ none npn13G2
X19 Y A_N emitter________ none npn13G2
X20 Y_N A emitter_ none npn13G2
X21 Y_N A emitter_____ none npn13G2
X22 emitter_____ emitter_____ emitter___________ none npn13G2
X23 emitter___________ VB emitter______ none npn13G2
X24 Y_N A emitter________ none npn13G2
X25 Y A_N emitter_ none npn13G2
X26 Y A_N emitter_____ none npn13G2
X27 emitter____ emitter____ emitter_______ none npn13G2
.ends cml_buf_4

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

* the clock followers' emitters and the tail follow CK, and the followers' currents
* rise by a slope in mA/V with their bases, so that xlatch and xcross differ
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
bq Q VEE v = v(VCC) - {latch_q_drop}
bqn Q_N VEE v = v(D_N) - {latch_q_n_drop}
bckl CKL VEE v = v(CK) - {latch_vbe}
bckln CKL_N VEE v = v(CK_N) - {latch_vbe}
vdc DC VEE {latch_dc}
vhc HC VEE {latch_hc}
btail TAIL VEE v = v(CK) - {latch_tail_drop}
vre RE VEE {latch_re}

bq4a q4a_ma VEE v = {latch_q4a_ma} + {latch_slope} * (v(CK) - v(VCC))
bq4b q4b_ma VEE v = {latch_q4b_ma} + {latch_slope} * (v(CK_N) - v(VCC))
vq1 q1_ma VEE {latch_q1_ma}
vq2 q2_ma VEE {latch_q2_ma}
vqh1 qh1_ma VEE {latch_qh1_ma}
vqh2 qh2_ma VEE {latch_qh2_ma}
vq3a q3a_ma VEE {latch_q3a_ma}
vq3b q3b_ma VEE {latch_q3b_ma}
vqt qt_ma VEE {latch_qt_ma}

XQ4A VCC CK CKL q4a_ma npn13G2
XQ4B VCC CK_N CKL_N q4b_ma npn13G2
XQ1 Q_N D DC q1_ma npn13G2
XQ2 Q D_N DC q2_ma npn13G2
XQH1 Q_N Q HC qh1_ma npn13G2
XQH2 Q Q_N HC qh2_ma npn13G2
XQ3A DC CKL TAIL q3a_ma npn13G2
XQ3B HC CKL_N TAIL q3b_ma npn13G2
XQT TAIL VB RE qt_ma npn13G2
.ends cml_latch_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
by Y VEE v = v(A) - {ef_vbe}
byn Y_N VEE v = v(A_N) - {ef_vbe}

vq1 q1_ma VEE {ef_q1_ma}
vq2 q2_ma VEE {ef_q2_ma}

XQ1 VCC A Y q1_ma npn13G2
XQ2 VCC A_N Y_N q2_ma npn13G2
.ends cml_ef_1

* flat as extracted, with the master's clock nets and tail following CK and the slave's CK_N
.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
bq Q VEE v = v(VCC) - {div_q_drop}
bqn Q_N VEE v = v(VCC) - {div_q_n_drop}
bqs QS VEE v = v(VCC) - {div_qs_drop}
bqsn QS_N VEE v = v(VCC) - {div_qs_n_drop}
bmckl XM_CKL VEE v = v(CK) - {div_vbe}
bmckln XM_CKL_N VEE v = v(CK_N) - {div_vbe}
bsckl XS_CKL VEE v = v(CK_N) - {div_vbe}
bsckln XS_CKL_N VEE v = v(CK) - {div_vbe}
vmdc XM_DC VEE {div_m_dc}
vmhc XM_HC VEE {div_m_hc}
vsdc XS_DC VEE {div_s_dc}
vshc XS_HC VEE {div_s_hc}
bmtail XM_TAIL VEE v = v(CK) - {div_tail_drop}
bstail XS_TAIL VEE v = v(CK_N) - {div_tail_drop}
vmre XM_RE VEE {div_re}
vsre XS_RE VEE {div_re}

* collector currents in mA
vmq4a m_q4a_ma VEE {div_m_q4a_ma}
vmq4b m_q4b_ma VEE {div_m_q4b_ma}
vmq1 m_q1_ma VEE {div_m_q1_ma}
vmq2 m_q2_ma VEE {div_m_q2_ma}
vmqh1 m_qh1_ma VEE {div_m_qh1_ma}
vmqh2 m_qh2_ma VEE {div_m_qh2_ma}
vmq3a m_q3a_ma VEE {div_m_q3a_ma}
vmq3b m_q3b_ma VEE {div_m_q3b_ma}
vmqt m_qt_ma VEE {div_m_qt_ma}

vsq4a s_q4a_ma VEE {div_s_q4a_ma}
vsq4b s_q4b_ma VEE {div_s_q4b_ma}
vsq1 s_q1_ma VEE {div_s_q1_ma}
vsq2 s_q2_ma VEE {div_s_q2_ma}
vsqh1 s_qh1_ma VEE {div_s_qh1_ma}
vsqh2 s_qh2_ma VEE {div_s_qh2_ma}
vsq3a s_q3a_ma VEE {div_s_q3a_ma}
vsq3b s_q3b_ma VEE {div_s_q3b_ma}
vsqt s_qt_ma VEE {div_s_qt_ma}

XM_XQ4A VCC CK XM_CKL m_q4a_ma npn13G2
XM_XQ4B VCC CK_N XM_CKL_N m_q4b_ma npn13G2
XM_XQ1 Q_N QS_N XM_DC m_q1_ma npn13G2
XM_XQ2 Q QS XM_DC m_q2_ma npn13G2
XM_XQH1 Q_N Q XM_HC m_qh1_ma npn13G2
XM_XQH2 Q Q_N XM_HC m_qh2_ma npn13G2
XM_XQ3A XM_DC XM_CKL XM_TAIL m_q3a_ma npn13G2
XM_XQ3B XM_HC XM_CKL_N XM_TAIL m_q3b_ma npn13G2
XM_XQT XM_TAIL VB XM_RE m_qt_ma npn13G2

XS_XQ4A VCC CK_N XS_CKL s_q4a_ma npn13G2
XS_XQ4B VCC CK XS_CKL_N s_q4b_ma npn13G2
XS_XQ1 QS_N Q XS_DC s_q1_ma npn13G2
XS_XQ2 QS Q_N XS_DC s_q2_ma npn13G2
XS_XQH1 QS_N QS XS_HC s_qh1_ma npn13G2
XS_XQH2 QS QS_N XS_HC s_qh2_ma npn13G2
XS_XQ3A XS_DC XS_CKL XS_TAIL s_q3a_ma npn13G2
XS_XQ3B XS_HC XS_CKL_N XS_TAIL s_q3b_ma npn13G2
XS_XQT XS_TAIL VB XS_RE s_qt_ma npn13G2
.ends cml_div2_1
