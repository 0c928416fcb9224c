* divider on a device model that no kit here has
.subckt cml_bias_1 vb vcc vee
q1 vcc vb vb vee nokit_npn
r1 vcc vb 10k
.ends
.subckt cml_div2_1 ck ck_n q q_n vb vcc vee
q1 q ck tail vee nokit_npn
q2 q_n ck_n tail vee nokit_npn
r1 vcc q 100
r2 vcc q_n 100
q3 tail vb vee vee nokit_npn
.ends
