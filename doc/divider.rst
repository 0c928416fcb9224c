Divider study
=============

cml_div2_1 is a static divide-by-2: the master-slave loop of the ultra low-power reference paper
(Fig. 1), drawn as two cml_latch_1 instances (cells/cml_div2_1.spice). The master XM is
transparent while CK is high and the slave XS while CK is low, because the slave takes CK and
CK_N the other way round. The slave's outputs drive the master's data pair crossed, so Q toggles
at every rising CK. Q and Q_N are the master's own collectors and close the loop.

Each latch has a data pair (XQ1, XQ2) and a cross-coupled hold pair (XQH1, XQH2) at level 0, a
clock pair (XQ3A, XQ3B) at level 1 driven by its own emitter followers (XQ4A, XQ4B), 100 ohm rppd
loads and one unit tail (XQT with XRE on VB).

=================== ================ ======================== =============================================
Device              Paper (InP)      cml_div2_1, each latch   Note
=================== ================ ======================== =============================================
Q1, Q2, QH1, QH2    0.5 x 2 um2      npn13G2 Nx = 2           2.5 mA in the pair that conducts
Q3                  0.5 x 2 um2      npn13G2 Nx = 2           2.5 mA, the unit tail
Q4                  0.5 x 2 um2      npn13G2 Nx = 2           1.25 mA, 1.59 kOhm rppd pull-down to VEE
RL                  100 ohm          100 ohm rppd             250 mV swing
L peak              62 pH            none                     out of scope
=================== ================ ======================== =============================================

The figures below come from the extracted layout (``signoff extract``), with VB from an extracted
cml_bias_1, at the two corners of the specification: tt (3.0 V, 27 C) and ss (wcs models, 2.85 V,
85 C). Unless stated otherwise they are from ``make char`` of 2026-12-23 (doc/datasheet.csv,
doc/sensitivity.csv).

Load and drive
--------------

Q and Q_N close the loop, so any load on them slows the divider itself. Every divider run
therefore drives one stated load: the CK and CK_N input of a second cml_div2_1 as drawn (its Q4
bases) and 20 fF of wire on each of Q and Q_N. As one capacitance this is 33.8 fF at tt and
35.0 fF at ss, and Liberty gives it as max_capacitance on Q and Q_N. The divider under test has a
VCC source of its own, so its supply current excludes the load and the bias cell. Both dividers
start with Q low, the configured start state, set by ``.ic`` without ``uic``.

CK and CK_N are driven in antiphase in one of two ways. The static sweep and the rate finder use
a trapezoid of the library's 250 mV swing with 10 ps edges (20 % to 80 %) up to 20 GHz, and
sines of 250 mV peak to peak on each wire above it. The sensitivity search uses sines at every
clock, of the amplitude searched, about the common level of the clock (VCC - 125 mV).

Static range
------------

With the trapezoid the divider divides at every listed clock from 0.5 GHz to its reported rate,
22 clocks at tt and 21 at ss (bench div_sweep, ``signoff run`` of 2026-12-23). The highest clock that divides is 69.13 GHz at
tt and 52.01 GHz at ss, and the reported rate, at which every Q4 also keeps 10 % of its mean
current at the corner and in 20 mismatch samples, is 63.75 GHz and 47.5 GHz.

========================================================== ============ ============
Figure                                                     tt           ss
========================================================== ============ ============
reported rate                                              63.75 GHz    47.5 GHz
fmax, highest clock that divides                           69.13 GHz    52.01 GHz
lowest listed clock that divides (trapezoid)               0.5 GHz      0.5 GHz
slowest dividing clock edge at 0.5, 1 and 2 GHz            95.3 ps      87.2 ps
supply current at fmax                                     10.15 mA     8.78 mA
power per latch, Q4 included                               15.22 mW     12.51 mW
power-delay product per latch at fmax                      110.1 fJ     120.3 fJ
fmax of the reference schematic                            88.11 GHz    65.14 GHz
========================================================== ============ ============

A slow clock crossing holds both latches half open, and the loop then runs free. The bench
div_edge therefore lengthens the trapezoid's edge at 0.5, 1 and 2 GHz. The characteriser bisects
the slowest edge that divides at each clock from 10 ps to 140 ps in 6 steps and commits the
shortest of the three. Under sign-off the bench runs the committed edge at the three clocks and
an edge one step (2.03 ps) slower, which must fail at one of them.

Sensitivity
-----------

The least sine amplitude that makes the divider divide is bisected at the listed clocks, three to
an octave from 4 GHz (the paper's lowest clock) to the reported rate, by char/sens.tcl. Each
search runs the upper bound, 512 mV peak to peak on each wire, which must divide, and then halves
the interval 8 times, to a resolution of 2 mV. 0 mV is no clock and is never run. A run settles
for at least 1 ns and 8 clock periods and is judged over the next 16. It divides when the rate
finder's judgement holds over those periods and the rising zero crossings of Q - Q_N also keep to
a grid of two clock periods within 2 % of it. The second condition matters near twice the
free-running frequency, where the loop runs within the judgement's 20 % of the expected period
with no drive at all. At 40.3 GHz and tt the free-running output is 0.7 % fast. With the clock
at 0 mV it passes the judgement and drifts 0.062 of its period against the clock over the judged
periods (bench div_sens, ``signoff run`` of 2026-12-23). Over 16 judged clock periods the
condition cannot tell a loop that runs free within about 0.3 % of half the clock from a locked
one (a listed miss of tests/test_sens.tcl, sens-4.6). The listed clock nearest twice the
self-oscillation frequency lies 0.7 % from it at tt and 2.9 % at ss.

.. image:: divider_sensitivity.svg
   :alt: least sine amplitude against clock, tt and ss

=========== ====================== ======================
Clock (GHz) Least amplitude, tt    Least amplitude, ss
=========== ====================== ======================
4.000       122 mV (-14.3 dBm)     136 mV (-13.3 dBm)
5.040       100 mV (-16.0 dBm)     118 mV (-14.6 dBm)
6.350       84 mV (-17.5 dBm)      104 mV (-15.7 dBm)
8.000       76 mV (-18.4 dBm)      96 mV (-16.4 dBm)
10.079      68 mV (-19.4 dBm)      88 mV (-17.1 dBm)
12.699      62 mV (-20.2 dBm)      78 mV (-18.2 dBm)
16.000      56 mV (-21.1 dBm)      68 mV (-19.4 dBm)
20.159      48 mV (-22.4 dBm)      54 mV (-21.4 dBm)
25.398      38 mV (-24.4 dBm)      34 mV (-25.4 dBm)
32.000      24 mV (-28.4 dBm)      6 mV (-40.5 dBm)
40.317      2 mV (-50.0 dBm)       44 mV (-23.2 dBm)
47.500                             112 mV (-15.0 dBm)
50.797      36 mV (-24.9 dBm)
63.750      108 mV (-15.4 dBm)
=========== ====================== ======================

The power beside each amplitude is that of the same sine in 50 ohm on one wire,
(A / 2)^2 / (2 x 50 ohm) for A peak to peak, for comparison with the paper's Fig. 5, which is
drawn in dBm. The clock inputs of cml_div2_1 are follower bases and take far less than that
power.

The worst point of the curve is its lowest clock at both corners, 122 mV at tt and 136 mV at ss,
against the specification's 250 mV (row div_sens, ``signoff run`` of 2026-12-23). Below the minimum the curve rises as the sine's
crossing slows, and above it as the loop runs out of speed. Under sign-off the bench div_sens
runs each committed amplitude, which must divide, and one step (2 mV) below it, which must not.
At 40.317 GHz and tt one step below is 0 mV, no clock at all, and the run fails the locking
condition.

Self-oscillation
----------------

With CK and CK_N both held at the clock's common level, the loop oscillates by itself. The
extracted divider is symmetric at DC, so the balanced point is an exact operating point and a
transient that started there could stay flat. The run therefore starts from the configured
state, Q low, by ``.ic`` without ``uic``, and the frequency of Q - Q_N is read from its rising zero
crossings from 1 ns to 3 ns (char/sens.tcl, sens::oscillation). An output that stays within
the toggle threshold of 50 mV, or makes fewer than 8 periods, fails the run rather than giving
0 GHz.

=========================================================== ============ ============
Figure                                                      tt           ss
=========================================================== ============ ============
self-oscillation frequency of Q - Q_N                       20.308 GHz   16.475 GHz
twice that                                                  40.62 GHz    32.95 GHz
listed clock of the least amplitude                         40.317 GHz   32.000 GHz
least amplitude there                                       2 mV         6 mV
swing of Q - Q_N while free-running, low and high           -120, 128 mV -104, 111 mV
=========================================================== ============ ============

The curve's minimum lies at the listed clock nearest twice the self-oscillation frequency at
both corners, because the divider there needs only to be pulled into step with a loop that
already runs at half the clock. ``make crosscheck`` of 2026-12-23 runs the tt point again and reads it a second
way, from the peak of the output's spectrum under a Hann window (20.31 GHz against 20.308 GHz,
limit 1 %), and compares it with half the clock of the curve's minimum (limit a third of an
octave). Either would show a factor of 2.

Q4 current
----------

The clock followers XQ4A and XQ4B of each latch charge and discharge the clock pair's bases. The
paper's divider was limited by them: near its highest clock they were cut off for half of each
period. The reported rate therefore asks that the current of every Q4 stays at or above 10 % of
its mean over the judged cycles. The plot shows the four Q4 collector currents over the last four
clock periods of a run at the reported rate of each corner. char/sens.tcl keeps them under
build/doc/ and char/plots/q4.gp draws them, and sign-off compares the drawing with the committed
one.

.. image:: divider_q4.svg
   :alt: Q4 collector currents over four clock periods at the reported rate, tt and ss

Each follower swings between about 0.3 mA and 2.6 mA at tt. The bench div_rate measures the
least Q4 current over its mean at the committed rate, 0.204 at tt and 0.265 at ss (row div_q4, at
least 0.1, ``signoff run`` of 2026-12-23).

Against the reference paper
---------------------------

The paper's divider runs at the same currents as cml_div2_1 at 60.0 GHz (Table III: 4.95 mA a
latch with Q4, 2.195 V), where its power-delay product is 90.5 fJ a latch. At its best it
reaches 61.2 GHz with raised currents (5.90 mA a latch, 113.0 fJ).

=========================================== ================== ============================
Figure                                      Paper, pedestal    cml_div2_1, tt
=========================================== ================== ============================
current a latch, Q4 included                4.95 mA            5.07 mA (at fmax)
supply                                      2.195 V            3.0 V
power a latch                               10.9 mW            15.22 mW
highest clock                               60.0 GHz           69.13 GHz (fmax)
power-delay product a latch                 90.5 fJ            110.1 fJ
lowest clock                                4 GHz (measured)   0.5 GHz (trapezoid), 4 GHz (sine, 122 mV)
self-oscillation                            30 GHz             20.3 GHz (output), 40.3 GHz clock
=========================================== ================== ============================

cml_div2_1 is faster at the same currents but draws 40 % more power, because it runs from the
library's 3.0 V supply where the paper's divider runs from 2.195 V. Its power-delay product is therefore 22 % above the paper's at equal currents. The
paper's Fig. 5 caption gives 30 GHz as the self-oscillation frequency of both of its dividers and
does not say whether that is the clock or the output. Read as the clock, it lies at 0.49 of the
paper's highest clock, and cml_div2_1's curve minimum at 40.3 GHz lies at 0.58 of its fmax. The
paper's text gives no values for its sensitivity curve, so only its shape is compared: both rise
at low clocks and towards the highest clock, with a minimum between.

The divider's own wiring costs a fifth of its speed. The reference schematic
(benches/reference/div2_reference.spice), the same circuit with ideal wiring on the same load and
drive, reaches 88.11 GHz at tt and 65.14 GHz at ss, so the extracted divider reaches 0.785 and
0.799 of it (bench div_ref, ``signoff run`` of 2026-12-23). The project's goal of 0.8 at tt is missed and stays on the pending
list (escml:spec:div_ref_fmax_layout).
