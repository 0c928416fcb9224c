* ef: delay and output swing of cml_ef_1 driven by a buffer, into 50 fF

.param edge={10p/0.6}

* alternating bits at 10 Gb/s
vcc vcc 0 {vdd}
vin in 0 pulse({vdd-0.25} {vdd} 50p {edge} {edge} {100p-edge} 200p)
vin_n in_n 0 pulse({vdd} {vdd-0.25} 50p {edge} {edge} {100p-edge} 200p)

xbias vb vcc 0 cml_bias_1
xbuf in in_n a a_n vb vcc 0 cml_buf_1
xef a a_n y y_n vb vcc 0 cml_ef_1
cy y 0 50f
cy_n y_n 0 50f

.control
set num_threads=1
tran 0.2p 1050p

* differential zero crossings of the fifth bit pair
let in_diff = v(a) - v(a_n)
let out_diff = v(y) - v(y_n)
meas tran in_rise when in_diff=0 rise=5 > /dev/null
meas tran out_rise when out_diff=0 rise=1 td=$&in_rise > /dev/null
meas tran in_fall when in_diff=0 fall=5 > /dev/null
meas tran out_fall when out_diff=0 fall=1 td=$&in_fall > /dev/null
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"

* high minus low of each output over the last three bit pairs
let last = time ge 450p
let swing_mv = 1e6
foreach wire y y_n
  * a wire missing from the circuit reads as no swing, so the row fails
  let swing = 0
  let swing = (vecmax(last * v($wire)) - vecmin(last * v($wire) + (1 - last) * 10)) * 1000
  let swing_mv = (swing + swing_mv - abs(swing - swing_mv)) / 2
  echo "{$wire}_mv = $&swing"
end
echo "swing_mv = $&swing_mv"
.endc

.end
