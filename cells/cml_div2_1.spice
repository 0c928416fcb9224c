* cml_div2_1 schematic, static divide-by-2: two cml_latch_1 in the loop of the ultra
* low-power reference paper (Fig. 1). The master XM is transparent while CK is high and the
* slave XS while CK is low, because the slave takes CK and CK_N in the opposite order. The
* slave's outputs QS and QS_N drive the master's data pair crossed, so Q toggles at every
* rising CK. Q and Q_N are the master's own collectors.

.subckt cml_div2_1 CK CK_N Q Q_N VB VCC VEE
XM QS_N QS CK CK_N Q Q_N VB VCC VEE cml_latch_1
XS Q Q_N CK_N CK QS QS_N VB VCC VEE cml_latch_1
.ends cml_div2_1
