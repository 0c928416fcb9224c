* joined_vb: three cml_bias_1 on one VB net with six unit tails

vcc vcc 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd-0.25}

xbias1 vb vcc 0 cml_bias_1
xbias2 vb vcc 0 cml_bias_1
xbias3 vb vcc 0 cml_bias_1

xbuf1 a a_n y1 y1_n vb vcc 0 cml_buf_1
xbuf2 a a_n y2 y2_n vb vcc 0 cml_buf_1
xbuf3 a a_n y3 y3_n vb vcc 0 cml_buf_1
xbuf4 a a_n y4 y4_n vb vcc 0 cml_buf_1
xbuf5 a a_n y5 y5_n vb vcc 0 cml_buf_1
xbuf6 a a_n y6 y6_n vb vcc 0 cml_buf_1

.control
set num_threads=1
op

* a follower is cut off below 5 % of the unit 1.25 mA
let cut_off = 0
let vce_max_v = -10
foreach cell xbias1 xbias2 xbias3
  let ic_ma = @q.{$cell}.xqf.qnpn13g2[ic] * 1000
  let vce = v({$cell}.fc) - v(vb)
  let cut_off = cut_off + (ic_ma lt 0.0625)
  let vce_max_v = (vce + vce_max_v + abs(vce - vce_max_v)) / 2
  echo "{$cell}_follower_ma = $&ic_ma"
  echo "{$cell}_follower_vce_v = $&vce"
end
let vb_v = v(vb)
echo "vb_v = $&vb_v"
echo "cut_off = $&cut_off"
echo "vce_max_v = $&vce_max_v"
.endc

.end
