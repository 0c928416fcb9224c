* forced_vb: a second driver holds VB 10 % above the bias cell's own level through 50 ohm

vcc vcc 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd-0.25}
vforce forced 0 0
rforce forced vb 1e12

xbias vb vcc 0 cml_bias_1
xbuf a a_n y y_n vb vcc 0 cml_buf_1

.control
set num_threads=1
op
let own_vb_v = v(vb)
let forced_v = 1.1 * own_vb_v
* the first operating point's vectors are gone after the second, so the level is kept as a variable
set own_vb_v = $&own_vb_v
alter vforce dc = $&forced_v
alter rforce 50
op
let qm_vbc_v = v(xbias.m) - v(xbias.mc)
let swing_mv = (v(vcc) - v(y_n)) * 1000
let vb_v = v(vb)
echo "qm_vbc_v = $&qm_vbc_v"
echo "swing_mv = $&swing_mv"
echo "own_vb_v = $own_vb_v"
echo "vb_v = $&vb_v"
.endc

.end
