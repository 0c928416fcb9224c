* swing: smallest single-ended output swing over every logic cell type

* both input states as two points of one dc sweep of sel
vcc vcc 0 {vdd}
vsel sel 0 0
bin in 0 v = v(vcc) - 0.25 + 0.25 * v(sel)
bin_n in_n 0 v = v(vcc) - 0.25 * v(sel)

xbias vb vcc 0 cml_bias_1

* cml_buf_1, driven and loaded by its own kind
xbuf_drive in in_n buf_a buf_a_n vb vcc 0 cml_buf_1
xbuf buf_a buf_a_n buf_y buf_y_n vb vcc 0 cml_buf_1
xbuf_load buf_y buf_y_n buf_z buf_z_n vb vcc 0 cml_buf_1

* cml_buf_2 and cml_buf_4, each driven and loaded by its own kind
xbuf2_drive in in_n buf2_a buf2_a_n vb vcc 0 cml_buf_2
xbuf2 buf2_a buf2_a_n buf2_y buf2_y_n vb vcc 0 cml_buf_2
xbuf2_load buf2_y buf2_y_n buf2_z buf2_z_n vb vcc 0 cml_buf_2
xbuf4_drive in in_n buf4_a buf4_a_n vb vcc 0 cml_buf_4
xbuf4 buf4_a buf4_a_n buf4_y buf4_y_n vb vcc 0 cml_buf_4
xbuf4_load buf4_y buf4_y_n buf4_z buf4_z_n vb vcc 0 cml_buf_4

* cml_latch_1, transparent with CK held high, driven by a buffer and loaded by its own kind
bck_low ck_low 0 v = v(vcc) - 0.25
xlatch_drive in in_n latch_d latch_d_n vb vcc 0 cml_buf_1
xlatch latch_d latch_d_n vcc ck_low latch_q latch_q_n vb vcc 0 cml_latch_1
xlatch_load latch_q latch_q_n vcc ck_low latch_z latch_z_n vb vcc 0 cml_latch_1

* cml_ef_1, driven by xbuf_load, into 50 fF
xef buf_z buf_z_n ef_y ef_y_n vb vcc 0 cml_ef_1
cef ef_y 0 50f
cef_n ef_y_n 0 50f

* cml_div2_1 on its stated load, clocked at 1 GHz with 10 ps edges; it holds no static state
* that an input sets, so its swing is the difference of its settled levels 50 ps before the
* rising clock edges at 2.5 ns and 3.5 ns, between which Q toggles once
vck ck 0 pulse({vdd-0.25} {vdd} 500p 16.667p 16.667p 483.333p 1000p)
vck_n ck_n 0 pulse({vdd} {vdd-0.25} 500p 16.667p 16.667p 483.333p 1000p)
xdiv ck ck_n div_q div_q_n vb vcc 0 cml_div2_1
xdiv_load div_q div_q_n div_z div_z_n vb vcc 0 cml_div2_1
cdiv div_q 0 20f
cdiv_n div_q_n 0 20f
.ic v(div_q)={vdd-0.25} v(div_q_n)={vdd} v(xdiv.qs)={vdd-0.25} v(xdiv.qs_n)={vdd}
.ic v(div_z)={vdd-0.25} v(div_z_n)={vdd} v(xdiv_load.qs)={vdd-0.25} v(xdiv_load.qs_n)={vdd}
.option method=gear

.control
set num_threads=1
dc vsel 0 1 1

* every measured output wire, named CELL_PORT
set wires = ( buf_y buf_y_n buf2_y buf2_y_n buf4_y buf4_y_n latch_q latch_q_n ef_y ef_y_n )

let min_mv = 1e6
foreach wire $wires
  * a wire missing from the circuit reads as no swing, so the row fails
  let swing = 0
  let swing = abs(v($wire)[1] - v($wire)[0]) * 1000
  let min_mv = (swing + min_mv - abs(swing - min_mv)) / 2
  echo "{$wire}_mv = $&swing"
end
let vb_v = v(vb)[1]
echo "vb_v = $&vb_v"

tran 1p 4n 0 2p
let min_mv = dc1.min_mv
foreach wire div_q div_q_n
  let swing = 0
  meas tran before find v($wire) at=2.45n > /dev/null
  meas tran after find v($wire) at=3.45n > /dev/null
  let swing = abs(before - after) * 1000
  let min_mv = (swing + min_mv - abs(swing - min_mv)) / 2
  echo "{$wire}_mv = $&swing"
  unlet before after
end
echo "min_mv = $&min_mv"
.endc

.end
