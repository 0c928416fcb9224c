* stack: largest VCE and VBC of every npn13G2 over a 10 GHz transient

.param edge={10p/0.6}

vcc vcc 0 {vdd}
va a 0 pulse({vdd-0.25} {vdd} 50p {edge} {edge} {50p-edge} 100p)
van a_n 0 pulse({vdd} {vdd-0.25} 50p {edge} {edge} {50p-edge} 100p)

xbias vb vcc 0 cml_bias_1
xbuf a a_n y y_n vb vcc 0 cml_buf_1
xload y y_n z z_n vb vcc 0 cml_buf_1

.control
set num_threads=1
save all
save @q.xbuf.xq1.qnpn13g2[ic] @q.xbuf.xq2.qnpn13g2[ic] @q.xbuf.xqd.qnpn13g2[ic] @q.xbuf.xqt.qnpn13g2[ic]
save @q.xload.xq1.qnpn13g2[ic] @q.xload.xq2.qnpn13g2[ic] @q.xload.xqd.qnpn13g2[ic] @q.xload.xqt.qnpn13g2[ic]
save @q.xbias.xqc.qnpn13g2[ic] @q.xbias.xqf.qnpn13g2[ic] @q.xbias.xqd.qnpn13g2[ic] @q.xbias.xqm.qnpn13g2[ic]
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

* an npn13G2 is conducting while its collector current is above 5 % of the unit 1.25 mA per emitter
let on_current = 0.0625
let vce_max_v = -10
let vbc_max_v = -10
foreach device buf_q1 buf_q2 buf_qd buf_qt load_q1 load_q2 load_qd load_qt bias_qc bias_qf bias_qd bias_qm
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
  * a device missing from the next cell must not print this one's figures
  unlet ic vce vbc peak at_peak vce_at_peak conducting vbc_on vce_top
end
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
.endc

.end
