* bias: swing of a unit tail into one load, biased by cml_bias_1

vcc vcc 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd-0.25}

xbias vb vcc 0 cml_bias_1
xbuf a a_n y y_n vb vcc 0 cml_buf_1

.control
set num_threads=1
op
let swing_mv = (v(vcc) - v(y_n)) * 1000
let vb_v = v(vb)
echo "swing_mv = $&swing_mv"
echo "vb_v = $&vb_v"
.endc

.end
