* stack: largest VCE and VBC of every npn13G2 over a 10 GHz transient

.param edge={10p/0.6}

vcc vcc 0 {vdd}
va a 0 pulse({vdd-0.25} {vdd} 50p {edge} {edge} {50p-edge} 100p)
van a_n 0 pulse({vdd} {vdd-0.25} 50p {edge} {edge} {50p-edge} 100p)
vck ck 0 pulse({vdd-0.25} {vdd} 50p {edge} {edge} {50p-edge} 100p)
vck_n ck_n 0 pulse({vdd} {vdd-0.25} 50p {edge} {edge} {50p-edge} 100p)

* data at half the clock rate, switching in the middle of each low clock phase,
* so that xlatch holds against the new data and takes it at the next rising clock
vd d 0 pulse({vdd-0.25} {vdd} 25p {edge} {edge} {100p-edge} 200p)
vd_n d_n 0 pulse({vdd} {vdd-0.25} 25p {edge} {edge} {100p-edge} 200p)

* clock crossing: both clock pair halves carry half the tail current
vcross cross_ck 0 {vdd-0.125}

xbias vb vcc 0 cml_bias_1
xbuf a a_n y y_n vb vcc 0 cml_buf_1
xload y y_n z z_n vb vcc 0 cml_buf_1
xlatch d d_n ck ck_n q q_n vb vcc 0 cml_latch_1
xqload q q_n qz qz_n vb vcc 0 cml_buf_1
xcross d d_n cross_ck cross_ck cross_q cross_q_n vb vcc 0 cml_latch_1
xef z z_n ef_y ef_y_n vb vcc 0 cml_ef_1

* the buffer drives, each on 20 fF. Their slices can be swapped for one another, so signoff extract
* names none of their devices and inner nets after the schematic: the names below are those of
* build/extracted/cml_buf_2.spice and cml_buf_4.spice, and a rebuild that renames them fails here
xbuf2 a a_n y2 y2_n vb vcc 0 cml_buf_2
xbuf4 a a_n y4 y4_n vb vcc 0 cml_buf_4
cbuf2 y2 0 20f
cbuf2_n y2_n 0 20f
cbuf4 y4 0 20f
cbuf4_n y4_n 0 20f
cef ef_y 0 50f
cef_n ef_y_n 0 50f

* divider on its stated load: a second divider's clock and 20 fF on each output
xdiv ck ck_n div_q div_q_n vb vcc 0 cml_div2_1
xdivload div_q div_q_n divload_q divload_q_n vb vcc 0 cml_div2_1
cdiv div_q 0 20f
cdiv_n div_q_n 0 20f

* the dividers have no reset and start with Q low and the slave copying it. A .nodeset is not
* enough, because the operating point then settles with Q and Q_N equal
.ic v(div_q)={vdd-0.25} v(div_q_n)={vdd} v(xdiv.qs)={vdd-0.25} v(xdiv.qs_n)={vdd}
.ic v(divload_q)={vdd-0.25} v(divload_q_n)={vdd} v(xdivload.qs)={vdd-0.25} v(xdivload.qs_n)={vdd}

.control
set num_threads=1
save all
save @q.xbuf.xq1.qnpn13g2[ic] @q.xbuf.xq2.qnpn13g2[ic] @q.xbuf.xqd.qnpn13g2[ic] @q.xbuf.xqt.qnpn13g2[ic]
save @q.xload.xq1.qnpn13g2[ic] @q.xload.xq2.qnpn13g2[ic] @q.xload.xqd.qnpn13g2[ic] @q.xload.xqt.qnpn13g2[ic]
save @q.xbias.xqc.qnpn13g2[ic] @q.xbias.xqf.qnpn13g2[ic] @q.xbias.xqd.qnpn13g2[ic] @q.xbias.xqm.qnpn13g2[ic]
save @q.xlatch.xq4a.qnpn13g2[ic] @q.xlatch.xq4b.qnpn13g2[ic] @q.xlatch.xq1.qnpn13g2[ic] @q.xlatch.xq2.qnpn13g2[ic]
save @q.xlatch.xqh1.qnpn13g2[ic] @q.xlatch.xqh2.qnpn13g2[ic] @q.xlatch.xq3a.qnpn13g2[ic] @q.xlatch.xq3b.qnpn13g2[ic] @q.xlatch.xqt.qnpn13g2[ic]
save @q.xqload.xq1.qnpn13g2[ic] @q.xqload.xq2.qnpn13g2[ic] @q.xqload.xqd.qnpn13g2[ic] @q.xqload.xqt.qnpn13g2[ic]
save @q.xcross.xq4a.qnpn13g2[ic] @q.xcross.xq4b.qnpn13g2[ic] @q.xcross.xq1.qnpn13g2[ic] @q.xcross.xq2.qnpn13g2[ic]
save @q.xcross.xqh1.qnpn13g2[ic] @q.xcross.xqh2.qnpn13g2[ic] @q.xcross.xq3a.qnpn13g2[ic] @q.xcross.xq3b.qnpn13g2[ic] @q.xcross.xqt.qnpn13g2[ic]
save @q.xef.xq1.qnpn13g2[ic] @q.xef.xq2.qnpn13g2[ic]
save @q.xdiv.xm_xq4a.qnpn13g2[ic] @q.xdiv.xm_xq4b.qnpn13g2[ic] @q.xdiv.xm_xq1.qnpn13g2[ic] @q.xdiv.xm_xq2.qnpn13g2[ic]
save @q.xdiv.xm_xqh1.qnpn13g2[ic] @q.xdiv.xm_xqh2.qnpn13g2[ic] @q.xdiv.xm_xq3a.qnpn13g2[ic] @q.xdiv.xm_xq3b.qnpn13g2[ic] @q.xdiv.xm_xqt.qnpn13g2[ic]
save @q.xdiv.xs_xq4a.qnpn13g2[ic] @q.xdiv.xs_xq4b.qnpn13g2[ic] @q.xdiv.xs_xq1.qnpn13g2[ic] @q.xdiv.xs_xq2.qnpn13g2[ic]
save @q.xdiv.xs_xqh1.qnpn13g2[ic] @q.xdiv.xs_xqh2.qnpn13g2[ic] @q.xdiv.xs_xq3a.qnpn13g2[ic] @q.xdiv.xs_xq3b.qnpn13g2[ic] @q.xdiv.xs_xqt.qnpn13g2[ic]
save @q.xlatch.xq4a.qnpn13g2[ie] @q.xlatch.xq4b.qnpn13g2[ie] @q.xlatch.xq3a.qnpn13g2[ib] @q.xlatch.xq3b.qnpn13g2[ib]
save @q.xcross.xq4a.qnpn13g2[ie] @q.xcross.xq4b.qnpn13g2[ie] @q.xcross.xq3a.qnpn13g2[ib] @q.xcross.xq3b.qnpn13g2[ib]
save @q.xef.xq1.qnpn13g2[ie] @q.xef.xq2.qnpn13g2[ie] @cef[i] @cef_n[i]
save @q.xbuf2.x6.qnpn13g2[ic] @q.xbuf2.x7.qnpn13g2[ic] @q.xbuf2.x8.qnpn13g2[ic] @q.xbuf2.x9.qnpn13g2[ic]
save @q.xbuf2.x10.qnpn13g2[ic] @q.xbuf2.x11.qnpn13g2[ic] @q.xbuf2.x12.qnpn13g2[ic] @q.xbuf2.x13.qnpn13g2[ic]
save @q.xbuf4.x12.qnpn13g2[ic] @q.xbuf4.x13.qnpn13g2[ic] @q.xbuf4.x14.qnpn13g2[ic] @q.xbuf4.x15.qnpn13g2[ic]
save @q.xbuf4.x16.qnpn13g2[ic] @q.xbuf4.x17.qnpn13g2[ic] @q.xbuf4.x18.qnpn13g2[ic] @q.xbuf4.x19.qnpn13g2[ic]
save @q.xbuf4.x20.qnpn13g2[ic] @q.xbuf4.x21.qnpn13g2[ic] @q.xbuf4.x22.qnpn13g2[ic] @q.xbuf4.x23.qnpn13g2[ic]
save @q.xbuf4.x24.qnpn13g2[ic] @q.xbuf4.x25.qnpn13g2[ic] @q.xbuf4.x26.qnpn13g2[ic] @q.xbuf4.x27.qnpn13g2[ic]
tran 0.2p 650p

* collector current per emitter in mA, and VCE and VBC at the terminals
let ic_buf_q1 = @q.xbuf.xq1.qnpn13g2[ic] * 1000 / 2
let ic_buf_q2 = @q.xbuf.xq2.qnpn13g2[ic] * 1000 / 2
let ic_buf_qd = @q.xbuf.xqd.qnpn13g2[ic] * 1000 / 2
let ic_buf_qt = @q.xbuf.xqt.qnpn13g2[ic] * 1000 / 2
let ic_load_q1 = @q.xload.xq1.qnpn13g2[ic] * 1000 / 2
let ic_load_q2 = @q.xload.xq2.qnpn13g2[ic] * 1000 / 2
let ic_load_qd = @q.xload.xqd.qnpn13g2[ic] * 1000 / 2
let ic_load_qt = @q.xload.xqt.qnpn13g2[ic] * 1000 / 2
let ic_bias_qc = @q.xbias.xqc.qnpn13g2[ic] * 1000
let ic_bias_qf = @q.xbias.xqf.qnpn13g2[ic] * 1000
let ic_bias_qd = @q.xbias.xqd.qnpn13g2[ic] * 1000
let ic_bias_qm = @q.xbias.xqm.qnpn13g2[ic] * 1000
let ic_latch_q4a = @q.xlatch.xq4a.qnpn13g2[ic] * 1000 / 2
let ic_latch_q4b = @q.xlatch.xq4b.qnpn13g2[ic] * 1000 / 2
let ic_latch_q1 = @q.xlatch.xq1.qnpn13g2[ic] * 1000 / 2
let ic_latch_q2 = @q.xlatch.xq2.qnpn13g2[ic] * 1000 / 2
let ic_latch_qh1 = @q.xlatch.xqh1.qnpn13g2[ic] * 1000 / 2
let ic_latch_qh2 = @q.xlatch.xqh2.qnpn13g2[ic] * 1000 / 2
let ic_latch_q3a = @q.xlatch.xq3a.qnpn13g2[ic] * 1000 / 2
let ic_latch_q3b = @q.xlatch.xq3b.qnpn13g2[ic] * 1000 / 2
let ic_latch_qt = @q.xlatch.xqt.qnpn13g2[ic] * 1000 / 2
let ic_qload_q1 = @q.xqload.xq1.qnpn13g2[ic] * 1000 / 2
let ic_qload_q2 = @q.xqload.xq2.qnpn13g2[ic] * 1000 / 2
let ic_qload_qd = @q.xqload.xqd.qnpn13g2[ic] * 1000 / 2
let ic_qload_qt = @q.xqload.xqt.qnpn13g2[ic] * 1000 / 2
let ic_cross_q4a = @q.xcross.xq4a.qnpn13g2[ic] * 1000 / 2
let ic_cross_q4b = @q.xcross.xq4b.qnpn13g2[ic] * 1000 / 2
let ic_cross_q1 = @q.xcross.xq1.qnpn13g2[ic] * 1000 / 2
let ic_cross_q2 = @q.xcross.xq2.qnpn13g2[ic] * 1000 / 2
let ic_cross_qh1 = @q.xcross.xqh1.qnpn13g2[ic] * 1000 / 2
let ic_cross_qh2 = @q.xcross.xqh2.qnpn13g2[ic] * 1000 / 2
let ic_cross_q3a = @q.xcross.xq3a.qnpn13g2[ic] * 1000 / 2
let ic_cross_q3b = @q.xcross.xq3b.qnpn13g2[ic] * 1000 / 2
let ic_cross_qt = @q.xcross.xqt.qnpn13g2[ic] * 1000 / 2
let ic_ef_q1 = @q.xef.xq1.qnpn13g2[ic] * 1000 / 2
let ic_ef_q2 = @q.xef.xq2.qnpn13g2[ic] * 1000 / 2
let ic_div_m_q4a = @q.xdiv.xm_xq4a.qnpn13g2[ic] * 1000 / 2
let ic_div_m_q4b = @q.xdiv.xm_xq4b.qnpn13g2[ic] * 1000 / 2
let ic_div_m_q1 = @q.xdiv.xm_xq1.qnpn13g2[ic] * 1000 / 2
let ic_div_m_q2 = @q.xdiv.xm_xq2.qnpn13g2[ic] * 1000 / 2
let ic_div_m_qh1 = @q.xdiv.xm_xqh1.qnpn13g2[ic] * 1000 / 2
let ic_div_m_qh2 = @q.xdiv.xm_xqh2.qnpn13g2[ic] * 1000 / 2
let ic_div_m_q3a = @q.xdiv.xm_xq3a.qnpn13g2[ic] * 1000 / 2
let ic_div_m_q3b = @q.xdiv.xm_xq3b.qnpn13g2[ic] * 1000 / 2
let ic_div_m_qt = @q.xdiv.xm_xqt.qnpn13g2[ic] * 1000 / 2
let ic_div_s_q4a = @q.xdiv.xs_xq4a.qnpn13g2[ic] * 1000 / 2
let ic_div_s_q4b = @q.xdiv.xs_xq4b.qnpn13g2[ic] * 1000 / 2
let ic_div_s_q1 = @q.xdiv.xs_xq1.qnpn13g2[ic] * 1000 / 2
let ic_div_s_q2 = @q.xdiv.xs_xq2.qnpn13g2[ic] * 1000 / 2
let ic_div_s_qh1 = @q.xdiv.xs_xqh1.qnpn13g2[ic] * 1000 / 2
let ic_div_s_qh2 = @q.xdiv.xs_xqh2.qnpn13g2[ic] * 1000 / 2
let ic_div_s_q3a = @q.xdiv.xs_xq3a.qnpn13g2[ic] * 1000 / 2
let ic_div_s_q3b = @q.xdiv.xs_xq3b.qnpn13g2[ic] * 1000 / 2
let ic_div_s_qt = @q.xdiv.xs_xqt.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x6 = @q.xbuf2.x6.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x7 = @q.xbuf2.x7.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x8 = @q.xbuf2.x8.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x9 = @q.xbuf2.x9.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x10 = @q.xbuf2.x10.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x11 = @q.xbuf2.x11.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x12 = @q.xbuf2.x12.qnpn13g2[ic] * 1000 / 2
let ic_buf2_x13 = @q.xbuf2.x13.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x12 = @q.xbuf4.x12.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x13 = @q.xbuf4.x13.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x14 = @q.xbuf4.x14.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x15 = @q.xbuf4.x15.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x16 = @q.xbuf4.x16.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x17 = @q.xbuf4.x17.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x18 = @q.xbuf4.x18.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x19 = @q.xbuf4.x19.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x20 = @q.xbuf4.x20.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x21 = @q.xbuf4.x21.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x22 = @q.xbuf4.x22.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x23 = @q.xbuf4.x23.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x24 = @q.xbuf4.x24.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x25 = @q.xbuf4.x25.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x26 = @q.xbuf4.x26.qnpn13g2[ic] * 1000 / 2
let ic_buf4_x27 = @q.xbuf4.x27.qnpn13g2[ic] * 1000 / 2

let vce_buf_q1 = v(y_n) - v(xbuf.com)
let vce_buf_q2 = v(y) - v(xbuf.com)
let vce_buf_qd = v(xbuf.com) - v(xbuf.tail)
let vce_buf_qt = v(xbuf.tail) - v(xbuf.re)
let vce_load_q1 = v(z_n) - v(xload.com)
let vce_load_q2 = v(z) - v(xload.com)
let vce_load_qd = v(xload.com) - v(xload.tail)
let vce_load_qt = v(xload.tail) - v(xload.re)
let vce_bias_qc = v(vcc) - v(xbias.fc)
let vce_bias_qf = v(xbias.fc) - v(vb)
let vce_bias_qd = v(xbias.d) - v(xbias.mc)
let vce_bias_qm = v(xbias.mc)
let vce_latch_q4a = v(vcc) - v(xlatch.ckl)
let vce_latch_q4b = v(vcc) - v(xlatch.ckl_n)
let vce_latch_q1 = v(q_n) - v(xlatch.dc)
let vce_latch_q2 = v(q) - v(xlatch.dc)
let vce_latch_qh1 = v(q_n) - v(xlatch.hc)
let vce_latch_qh2 = v(q) - v(xlatch.hc)
let vce_latch_q3a = v(xlatch.dc) - v(xlatch.tail)
let vce_latch_q3b = v(xlatch.hc) - v(xlatch.tail)
let vce_latch_qt = v(xlatch.tail) - v(xlatch.re)
let vce_qload_q1 = v(qz_n) - v(xqload.com)
let vce_qload_q2 = v(qz) - v(xqload.com)
let vce_qload_qd = v(xqload.com) - v(xqload.tail)
let vce_qload_qt = v(xqload.tail) - v(xqload.re)
let vce_cross_q4a = v(vcc) - v(xcross.ckl)
let vce_cross_q4b = v(vcc) - v(xcross.ckl_n)
let vce_cross_q1 = v(cross_q_n) - v(xcross.dc)
let vce_cross_q2 = v(cross_q) - v(xcross.dc)
let vce_cross_qh1 = v(cross_q_n) - v(xcross.hc)
let vce_cross_qh2 = v(cross_q) - v(xcross.hc)
let vce_cross_q3a = v(xcross.dc) - v(xcross.tail)
let vce_cross_q3b = v(xcross.hc) - v(xcross.tail)
let vce_cross_qt = v(xcross.tail) - v(xcross.re)
let vce_ef_q1 = v(vcc) - v(ef_y)
let vce_ef_q2 = v(vcc) - v(ef_y_n)
let vce_div_m_q4a = v(vcc) - v(xdiv.xm_ckl)
let vce_div_m_q4b = v(vcc) - v(xdiv.xm_ckl_n)
let vce_div_m_q1 = v(div_q_n) - v(xdiv.xm_dc)
let vce_div_m_q2 = v(div_q) - v(xdiv.xm_dc)
let vce_div_m_qh1 = v(div_q_n) - v(xdiv.xm_hc)
let vce_div_m_qh2 = v(div_q) - v(xdiv.xm_hc)
let vce_div_m_q3a = v(xdiv.xm_dc) - v(xdiv.xm_tail)
let vce_div_m_q3b = v(xdiv.xm_hc) - v(xdiv.xm_tail)
let vce_div_m_qt = v(xdiv.xm_tail) - v(xdiv.xm_re)
let vce_div_s_q4a = v(vcc) - v(xdiv.xs_ckl)
let vce_div_s_q4b = v(vcc) - v(xdiv.xs_ckl_n)
let vce_div_s_q1 = v(xdiv.qs_n) - v(xdiv.xs_dc)
let vce_div_s_q2 = v(xdiv.qs) - v(xdiv.xs_dc)
let vce_div_s_qh1 = v(xdiv.qs_n) - v(xdiv.xs_hc)
let vce_div_s_qh2 = v(xdiv.qs) - v(xdiv.xs_hc)
let vce_div_s_q3a = v(xdiv.xs_dc) - v(xdiv.xs_tail)
let vce_div_s_q3b = v(xdiv.xs_hc) - v(xdiv.xs_tail)
let vce_div_s_qt = v(xdiv.xs_tail) - v(xdiv.xs_re)
let vce_buf2_x6 = v(y2) - v(xbuf2.emitter____)
let vce_buf2_x7 = v(xbuf2.emitter____) - v(xbuf2.emitter___)
let vce_buf2_x8 = v(y2_n) - v(xbuf2.emitter____)
let vce_buf2_x9 = v(y2_n) - v(xbuf2.emitter_)
let vce_buf2_x10 = v(xbuf2.emitter_) - v(xbuf2.emitter)
let vce_buf2_x11 = v(y2) - v(xbuf2.emitter_)
let vce_buf2_x12 = v(xbuf2.emitter) - v(xbuf2.emitter__)
let vce_buf2_x13 = v(xbuf2.emitter___) - v(xbuf2.emitter_____)
let vce_buf4_x12 = v(xbuf4.emitter__) - v(xbuf4.emitter)
let vce_buf4_x13 = v(xbuf4.emitter________) - v(xbuf4.emitter__________)
let vce_buf4_x14 = v(xbuf4.emitter_______) - v(xbuf4.emitter___)
let vce_buf4_x15 = v(xbuf4.emitter__________) - v(xbuf4.emitter_________)
let vce_buf4_x16 = v(xbuf4.emitter_) - v(xbuf4.emitter__)
let vce_buf4_x17 = v(y4) - v(xbuf4.emitter____)
let vce_buf4_x18 = v(y4_n) - v(xbuf4.emitter____)
let vce_buf4_x19 = v(y4) - v(xbuf4.emitter________)
let vce_buf4_x20 = v(y4_n) - v(xbuf4.emitter_)
let vce_buf4_x21 = v(y4_n) - v(xbuf4.emitter_____)
let vce_buf4_x22 = v(xbuf4.emitter_____) - v(xbuf4.emitter___________)
let vce_buf4_x23 = v(xbuf4.emitter___________) - v(xbuf4.emitter______)
let vce_buf4_x24 = v(y4_n) - v(xbuf4.emitter________)
let vce_buf4_x25 = v(y4) - v(xbuf4.emitter_)
let vce_buf4_x26 = v(y4) - v(xbuf4.emitter_____)
let vce_buf4_x27 = v(xbuf4.emitter____) - v(xbuf4.emitter_______)

let vbc_buf_q1 = v(a) - v(y_n)
let vbc_buf_q2 = v(a_n) - v(y)
let vbc_buf_qd = v(xbuf.com) - v(xbuf.com)
let vbc_buf_qt = v(vb) - v(xbuf.tail)
let vbc_load_q1 = v(y) - v(z_n)
let vbc_load_q2 = v(y_n) - v(z)
let vbc_load_qd = v(xload.com) - v(xload.com)
let vbc_load_qt = v(vb) - v(xload.tail)
let vbc_bias_qc = v(vcc) - v(vcc)
let vbc_bias_qf = v(xbias.d) - v(xbias.fc)
let vbc_bias_qd = v(xbias.d) - v(xbias.d)
let vbc_bias_qm = v(xbias.m) - v(xbias.mc)
let vbc_latch_q4a = v(ck) - v(vcc)
let vbc_latch_q4b = v(ck_n) - v(vcc)
let vbc_latch_q1 = v(d) - v(q_n)
let vbc_latch_q2 = v(d_n) - v(q)
let vbc_latch_qh1 = v(q) - v(q_n)
let vbc_latch_qh2 = v(q_n) - v(q)
let vbc_latch_q3a = v(xlatch.ckl) - v(xlatch.dc)
let vbc_latch_q3b = v(xlatch.ckl_n) - v(xlatch.hc)
let vbc_latch_qt = v(vb) - v(xlatch.tail)
let vbc_qload_q1 = v(q) - v(qz_n)
let vbc_qload_q2 = v(q_n) - v(qz)
let vbc_qload_qd = v(xqload.com) - v(xqload.com)
let vbc_qload_qt = v(vb) - v(xqload.tail)
let vbc_cross_q4a = v(cross_ck) - v(vcc)
let vbc_cross_q4b = v(cross_ck) - v(vcc)
let vbc_cross_q1 = v(d) - v(cross_q_n)
let vbc_cross_q2 = v(d_n) - v(cross_q)
let vbc_cross_qh1 = v(cross_q) - v(cross_q_n)
let vbc_cross_qh2 = v(cross_q_n) - v(cross_q)
let vbc_cross_q3a = v(xcross.ckl) - v(xcross.dc)
let vbc_cross_q3b = v(xcross.ckl_n) - v(xcross.hc)
let vbc_cross_qt = v(vb) - v(xcross.tail)
let vbc_ef_q1 = v(z) - v(vcc)
let vbc_ef_q2 = v(z_n) - v(vcc)
let vbc_div_m_q4a = v(ck) - v(vcc)
let vbc_div_m_q4b = v(ck_n) - v(vcc)
let vbc_div_m_q1 = v(xdiv.qs_n) - v(div_q_n)
let vbc_div_m_q2 = v(xdiv.qs) - v(div_q)
let vbc_div_m_qh1 = v(div_q) - v(div_q_n)
let vbc_div_m_qh2 = v(div_q_n) - v(div_q)
let vbc_div_m_q3a = v(xdiv.xm_ckl) - v(xdiv.xm_dc)
let vbc_div_m_q3b = v(xdiv.xm_ckl_n) - v(xdiv.xm_hc)
let vbc_div_m_qt = v(vb) - v(xdiv.xm_tail)
let vbc_div_s_q4a = v(ck_n) - v(vcc)
let vbc_div_s_q4b = v(ck) - v(vcc)
let vbc_div_s_q1 = v(div_q) - v(xdiv.qs_n)
let vbc_div_s_q2 = v(div_q_n) - v(xdiv.qs)
let vbc_div_s_qh1 = v(xdiv.qs) - v(xdiv.qs_n)
let vbc_div_s_qh2 = v(xdiv.qs_n) - v(xdiv.qs)
let vbc_div_s_q3a = v(xdiv.xs_ckl) - v(xdiv.xs_dc)
let vbc_div_s_q3b = v(xdiv.xs_ckl_n) - v(xdiv.xs_hc)
let vbc_div_s_qt = v(vb) - v(xdiv.xs_tail)
let vbc_buf2_x6 = v(a_n) - v(y2)
let vbc_buf2_x7 = v(xbuf2.emitter____) - v(xbuf2.emitter____)
let vbc_buf2_x8 = v(a) - v(y2_n)
let vbc_buf2_x9 = v(a) - v(y2_n)
let vbc_buf2_x10 = v(xbuf2.emitter_) - v(xbuf2.emitter_)
let vbc_buf2_x11 = v(a_n) - v(y2)
let vbc_buf2_x12 = v(vb) - v(xbuf2.emitter)
let vbc_buf2_x13 = v(vb) - v(xbuf2.emitter___)
let vbc_buf4_x12 = v(vb) - v(xbuf4.emitter__)
let vbc_buf4_x13 = v(xbuf4.emitter________) - v(xbuf4.emitter________)
let vbc_buf4_x14 = v(vb) - v(xbuf4.emitter_______)
let vbc_buf4_x15 = v(vb) - v(xbuf4.emitter__________)
let vbc_buf4_x16 = v(xbuf4.emitter_) - v(xbuf4.emitter_)
let vbc_buf4_x17 = v(a_n) - v(y4)
let vbc_buf4_x18 = v(a) - v(y4_n)
let vbc_buf4_x19 = v(a_n) - v(y4)
let vbc_buf4_x20 = v(a) - v(y4_n)
let vbc_buf4_x21 = v(a) - v(y4_n)
let vbc_buf4_x22 = v(xbuf4.emitter_____) - v(xbuf4.emitter_____)
let vbc_buf4_x23 = v(vb) - v(xbuf4.emitter___________)
let vbc_buf4_x24 = v(a) - v(y4_n)
let vbc_buf4_x25 = v(a_n) - v(y4)
let vbc_buf4_x26 = v(a_n) - v(y4)
let vbc_buf4_x27 = v(xbuf4.emitter____) - v(xbuf4.emitter____)

* an npn13G2 is conducting while its collector current is above 5 % of the unit 1.25 mA per emitter
let on_current = 0.0625
let vce_max_v = -10
let vbc_max_v = -10
set devices = ( buf_q1 buf_q2 buf_qd buf_qt load_q1 load_q2 load_qd load_qt bias_qc bias_qf bias_qd bias_qm )
set devices = ( $devices latch_q4a latch_q4b latch_q1 latch_q2 latch_qh1 latch_qh2 latch_q3a latch_q3b latch_qt )
set devices = ( $devices qload_q1 qload_q2 qload_qd qload_qt )
set devices = ( $devices cross_q4a cross_q4b cross_q1 cross_q2 cross_qh1 cross_qh2 cross_q3a cross_q3b cross_qt )
set devices = ( $devices ef_q1 ef_q2 )
set devices = ( $devices div_m_q4a div_m_q4b div_m_q1 div_m_q2 div_m_qh1 div_m_qh2 div_m_q3a div_m_q3b div_m_qt )
set devices = ( $devices div_s_q4a div_s_q4b div_s_q1 div_s_q2 div_s_qh1 div_s_qh2 div_s_q3a div_s_q3b div_s_qt )
set devices = ( $devices buf2_x6 buf2_x7 buf2_x8 buf2_x9 buf2_x10 buf2_x11 buf2_x12 buf2_x13 )
set devices = ( $devices buf4_x12 buf4_x13 buf4_x14 buf4_x15 buf4_x16 buf4_x17 buf4_x18 buf4_x19 )
set devices = ( $devices buf4_x20 buf4_x21 buf4_x22 buf4_x23 buf4_x24 buf4_x25 buf4_x26 buf4_x27 )
foreach device $devices
  let ic = ic_$device
  let vce = vce_$device
  let vbc = vbc_$device
  let peak = vecmax(ic)
  let at_peak = ic ge peak
  let vce_at_peak = vecmax(at_peak * vce - (1 - at_peak) * 10)
  let conducting = ic gt on_current
  let vbc_on = vecmax(conducting * vbc - (1 - conducting) * 10)
  let vce_top = vecmax(vce)
  let vce_max_v = (vce_top + vce_max_v + abs(vce_top - vce_max_v)) / 2
  let vbc_max_v = (vbc_on + vbc_max_v + abs(vbc_on - vbc_max_v)) / 2
  echo "emitter_ic_{$device}_ma = $&peak"
  echo "emitter_vce_{$device}_v = $&vce_at_peak"
  echo "vce_{$device}_v = $&vce_top"
  echo "vbc_{$device}_v = $&vbc_on"
  * a device missing from the next cell must not print this one's figures
  unlet ic vce vbc peak at_peak vce_at_peak conducting vbc_on vce_top
end
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"

* follower pull-downs in mA: emitter current less the clock pair's base current or the 50 fF load's current
let pulldown_latch_r4a = -(@q.xlatch.xq4a.qnpn13g2[ie] + @q.xlatch.xq3a.qnpn13g2[ib]) * 1000
let pulldown_latch_r4b = -(@q.xlatch.xq4b.qnpn13g2[ie] + @q.xlatch.xq3b.qnpn13g2[ib]) * 1000
let pulldown_cross_r4a = -(@q.xcross.xq4a.qnpn13g2[ie] + @q.xcross.xq3a.qnpn13g2[ib]) * 1000
let pulldown_cross_r4b = -(@q.xcross.xq4b.qnpn13g2[ie] + @q.xcross.xq3b.qnpn13g2[ib]) * 1000
let pulldown_ef_r1 = -(@q.xef.xq1.qnpn13g2[ie] + @cef[i]) * 1000
let pulldown_ef_r2 = -(@q.xef.xq2.qnpn13g2[ie] + @cef_n[i]) * 1000
let base_latch_r4a = v(ck)
let base_latch_r4b = v(ck_n)
let base_ef_r1 = v(z)
let base_ef_r2 = v(z_n)

* means over the last four clock cycles, and while the follower's base is within 10 mV of its top
let last = time ge 250p
foreach pulldown latch_r4a latch_r4b cross_r4a cross_r4b ef_r1 ef_r2
  meas tran mean avg pulldown_$pulldown from=250p to=650p > /dev/null
  echo "pulldown_{$pulldown}_ma = $&mean"
  unlet mean
end
foreach pulldown latch_r4a latch_r4b ef_r1 ef_r2
  let top = vecmax(last * base_$pulldown)
  let high = last * (base_$pulldown ge top - 0.01)
  let high_current = high * pulldown_$pulldown
  meas tran high_share avg high from=250p to=650p > /dev/null
  meas tran high_mean avg high_current from=250p to=650p > /dev/null
  let mean = high_mean / high_share
  echo "pulldown_{$pulldown}_high_ma = $&mean"
  unlet top high high_current high_share high_mean mean
end
.endc

.end
