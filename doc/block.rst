Demo block
==========

cml_demo (block/cml_demo.v) divides a clock by 8 with three cml_div2_1 in a chain and retimes a
data input on the divided clock with a cml_latch_1. A cml_buf_4 takes the clock in and drives the
first divider alone, and a cml_buf_1 takes the data in. The last divider drives its own cml_buf_1,
and a cml_buf_2 behind it drives the retiming clock into the latch and into the follower of CK8.
cml_ef_1 followers drive the outputs. Every row cell of the library is in it,
and every later row cell joins it in the change that adds the cell. OpenROAD places and routes
it with block/flow.tcl, which ``make block`` runs, and KLayout merges the routed DEF with the
cells' GDS (block/merge.py). The routed check of ``signoff run`` judges the merged GDS.

======= ========= ==================================================================
Port    Direction Function
======= ========= ==================================================================
CK      input     clock, level 0, with CK_N
D       input     data, level 0, with D_N
Q       output    data retimed on the divided clock, level 1, with Q_N
CK8     output    clock divided by 8, level 1, with CK8_N
VCC     supply    3.0 V, on the TopMetal1 straps
VEE     supply    0 V and substrate, on the TopMetal1 straps
======= ========= ==================================================================

======= ====== ================================================================
Row     VB     Cells
======= ====== ================================================================
ROW_0   vb0    u_bias0, u_ck_in (cml_buf_4), u_div0
ROW_1   vb1    u_bias1, u_div1, u_d_in (cml_buf_1), u_retime (cml_latch_1)
ROW_2   vb2    u_bias2, u_div2, u_ck8 (cml_buf_1), u_ck8_drive (cml_buf_2), u_q_out and
               u_ck8_out (cml_ef_1)
======= ====== ================================================================

Floorplan and placement
-----------------------

The netlist gives each row its own VB net, and the script makes one row for each VB net, in the
order of their names. The rows alternate between N and FS, so two neighbouring rows share a
rail. The core is as wide as the fullest row's cells at 80 % utilisation, rounded up to whole
stack pitches of 7.2 um (15 sites), so that each row begins and ends half a pitch from its outer
via stacks. Rounded up to whole sites only, as before, a core of 241.44 um put the last stack
1.105 um past the row's end (``make block`` of 2026-12-24, stopped by block::rail_spans). The
die leaves 12 um around the core for the pins. OpenROAD's global placer spreads the
cells, and each cell then goes to the row of its VB net, keeping the placer's order along the
row. detailed_placement finds nothing to move, and filler_placement fills every gap with
cml_fill_4, cml_fill_2 and cml_fill_1.

Bias
----

Each row's VB is its abutted bias tracks, and no VB is routed. The script joins the fillers' VB
pins to their row's net and marks the VB nets special, so the router leaves them alone. It then
writes build/block/placement.txt and stops the build when a row's cells leave a gap or overlap,
when the cells of a row are on more than one VB net, when one VB net is on two rows, or when a
row has no driver or more than one (block/checks.tcl, block::check_vb). A driver is a cml_bias_1
or a cml_mirror_1. tests/test_block.tcl runs the check on placements with two bias cells in a
row, a row with none, a row cut by a gap of one site, a row on two nets and a net on two rows,
and each stops with a message that names the row.

Supplies
--------

A Metal5 rail 5.04 um wide lies over every pair of shared cell rails (half of it over a rail at
the core's edge), and TopMetal1 straps 3.2 um wide, one pair of VCC and VEE every 12 um, feed it
through arrays of 15 TopVia1 cuts where they cross it (pdngen). Via stacks of Via3, Metal4 and
Via4 join each cell rail to its Metal5 rail every 7.2 um along the row. A stack at a row edge of the core serves one cell rail and has 15 cuts in each via layer,
3 rows of 5, for the 6.0 mA of the two spans beside it at 0.4 mA per cut. A stack between two
rows serves two cell rails and has 35 cuts, 7 rows of 5, for 12.0 mA.

The script sums, for every span of every cell rail between two stacks (and between a stack and
the row's end), the currents of the cells' supply landings that lie in it, and stops the build
when one carries more than the template's 3.0 mA (block::spans, block::check_spans). The landing
currents come from char/landings.tcl, which runs each cell's schematic with a cml_bias_1 at
3.15 V and 85 C, at tt and ss, with a 0 V source in every landing. It samples each current at the
end of every held input state (build/block/landings.csv). A cell adds its worst state to a span,
with its own landings summed state by state, because the two loads of a pair never carry the
tail together. doc/landings.csv keeps the largest figure of each landing.

The largest single landings are a tail's emitter resistor (2.59 mA) and a load (2.57 mA). Two
landings of one cell that must never share a span are the divider's XS/XQ4B collector and
XS/XRL2 load, 5.42 um apart and 4.03 mA together. With stacks 2.21 um wide, a pitch below
5.42 + 2.21 um always puts a stack between them. tests/test_block.tcl checks the divider's row
with its landings from before the master latch was mirrored, when the master's XM/XQ4B collector
and XM/XRL2 load lay the same 5.42 um apart. At a stack pitch of 9.16 um one span holds both and
the build stops with that span named, and at 9.15 um the load lands on the next stack.

The landings of one cell that conduct together must never share a span, wherever the cell is
placed (design review, row 27). After the span check the script moves each row cell of the block
alone through every offset of the site grid within the stack pitch (15 offsets of 0.48 um), both
unturned and turned, with stacks as wide as the narrowest of the block, and stops the build when
a span carries more than 3.0 mA at any of them (block::sweep). cml_buf_4, whose four Y loads
conduct together and whose four emitter resistors always do, passes at every offset with at most
2.59 mA in a span, because its landings that conduct together lie at least 15.4 um apart
(cml_buf_2's two Y loads lie 5.23 um apart, just more than a span). tests/test_block.tcl runs the
sweep on a made-up cell whose two landings, 3 um apart, conduct together: it fails at exactly
the eight offsets that put both in one span, and the same landings 12 um apart pass at every
offset.

In ``make block`` of 2026-12-24 the largest spans carry 2.58 mA (VCC) and 2.78 mA (VEE, the two
pull-downs of u_ck8_out), against 3.0 mA.

The script does not check the grid above the stacks. A one-off calculation from the spans that
the same ``make block`` wrote (build/block/spans.txt) and the straps of its database bounds the
rest. The spans between two straps of one net add up to at most 6.61 mA on one Metal5 rail, with
both rows beside it, against 10.08 mA for 5.04 um of Metal5 at 2 mA/um even if it all flowed one
way. The spans on both sides of one strap add up to at most 9.59 mA, against 21 mA for 15
TopVia1 cuts at 1.4 mA. An earlier placement of this change gave 9.18 mA and 11.75 mA, so the
figures follow the placement closely, and a block that fills its rows more densely needs this
check in the script.

Routing
-------

Signals are routed on Metal2 to Metal5. The pins are the cells' Metal3 tracks, which the router
reaches with Via3 from Metal4. The abstracts obstruct Metal1 and Metal2 whole (template
document, Pins).

The routed wires are extracted by OpenRCX with the installed flow's SG13G2 rules and a coupling
threshold of 0, so that no coupling is grounded (OpenRCX grounds every coupling below 0.1 fF by
default). For each net from a divider's Q or Q_N to a CK or CK_N, block::divider_couplings takes
from the SPEF its coupling Cc to its complement, the net on the same divider's other output, and
the rest of its capacitance, Cg. Q and Q_N swing in antiphase, so the divider drives Cg + 2 Cc,
while OpenSTA grounds the coupling and counts it once. The build stops when the largest
Cg + 2 Cc is above the divider's stated wire load, divider_cw_ff in signoff/escml.toml
(block::divider_loads, block::check_load). Each net's Cg, Cc and Cg + 2 Cc are printed by
``make block`` and written to build/block/loads.txt. The stated load is raised, never lowered, to
the largest Cg + 2 Cc, and the rate is then found again with ``make char``.

OpenRCX lists a coupling under both of its nets and includes it in both totals. The check counts
it once, and stops when the capacitances listed under a net do not add up to its total, when the
two nets give a coupling different values, or when a coupling ends on a node of no net. On the
signal layers, Metal2 to Metal5, the installed rules give a coupling only between wires at minimum
spacing (0.21 um between edges on Metal4). Every entry beyond it has a coupling of 0 and puts the
neighbour's share into the ground capacitance instead. Two parallel Metal4 wires of 100 um between two dividers extract as
Cg 7.74 fF and Cc 7.55 fF on adjacent tracks of the flow's 0.48 um pitch (Cg + 2 Cc 22.84 fF,
where OpenSTA sees 15.29 fF), and as Cg 9.72 fF without coupling two tracks apart
(tests/test_block.tcl, OpenROAD 26Q2).

Timing
------

block/sta.tcl times the routed block with OpenSTA inside OpenROAD, once for each corner, after
routing and extraction. It reads the routed database (build/block/cml_demo.odb), the corner's
Liberty file in lib/ and the SPEF of the routed wires (build/block/cml_demo.spef), and OpenSTA
grounds each coupling of the SPEF at its full value.

================== ===============================================================
Constraint         Value
================== ===============================================================
clock on CK        the divider's committed rate (doc/datasheet.csv), 63.750 GHz at tt
                   and 47.500 GHz at ss
divider outputs    a generated clock on every Q, its CK divided by 2, and on every
                   Q_N, the same inverted, each named after its net
clock latency      propagated
input transition   10 ps on every input, the library's clock edge
output load        50 fF on every output, cml_ef_1's stated load
input delay        0 ps on D and D_N from the rising edge of CK
================== ===============================================================

The input delay is the script's own choice, made so that u_retime has a timed data path. Each
generated clock names its master: without it, the OpenSTA of OpenROAD 26Q2 did not return from its
own search for one within 10 minutes, and the min_pulse_width arc of the divider's CK, which ends
on CK itself, is where that search loops.

The script writes build/block/timing_tt.txt and build/block/timing_ss.txt. Each report gives the
SPEF with the number of nets it annotates, the slew and max_transition of CK and CK_N of every
cml_div2_1, the load and max_capacitance of its Q and Q_N, the worst setup path into u_retime and
the CK to Q arc of u_div0. block::check_timing reads the report back and stops the build when a
divider clock pin's slew is above its max_transition, when a divider output's load is above its
max_capacitance, when the SPEF is missing, cannot be read or leaves a driver without parasitics,
or when a line cannot be read or a part of the report is missing. The setup slack is reported but
not judged, because it rests on the chosen input delay. tests/test_block.tcl runs the check on
reports with a slew and a load 0.01 past and 0.01 inside their limits, the slowest pin first and
last, a missing SPEF, a garbled number and a missing part.

From ``make block`` of 2026-12-24, with cml_buf_4 on the clock input:

================================= ================================ ================================
Figure                            tt                               ss
================================= ================================ ================================
clock period                      15.686 ps                        21.053 ps
divider clock slews               7.93 ps to 13.19 ps              9.41 ps to 16.26 ps
slowest divider clock pin         u_div2/CK_N, 13.19 ps of         u_div2/CK_N, 16.26 ps of
                                  63.50 ps                         58.10 ps
divider output loads              18.80 fF to 22.65 fF             19.82 fF to 22.95 fF
heaviest divider output           u_div2/Q, 22.65 fF of            u_div2/Q, 22.95 fF of
                                  33.80 fF                         35.00 fF
setup slack of u_retime           0.000 ps                         0.000 ps
time borrowed by u_retime         8.08 ps of 61.91 ps              16.14 ps of 83.59 ps
nets annotated from the SPEF      24 of 24 drivers                 24 of 24 drivers
================================= ================================ ================================

The worst setup path into u_retime runs from D, on the clock eighth_n at both corners. Its data reaches the latch while the latch is open, so the latch borrows time and OpenSTA's
slack is 0. The margin to the closing edge is the borrow that is left, 53.83 ps at tt and
67.46 ps at ss. A divider output's load is the receiving pin's Liberty capacitance and its routed
wire with the coupling counted once. The coupling counted twice is held by the load check
(Routing).

``make stacheck`` (block/stacheck.tcl) compares OpenSTA's CK to Q delay of u_div0, the arc's
delay with its routed load, with ngspice on the extracted cml_div2_1 and cml_bias_1. The deck
drives CK and CK_N from the start state with ramps of the slew that OpenSTA gives at u_div0/CK,
and loads Q and Q_N with each net's capacitance from the SPEF plus the receiving pin's Liberty
capacitance. OpenSTA's delay over ngspice's must lie between 0.9 and 1.1, so a factor of 2
either way fails, and tests/test_block.tcl runs the comparison just past and just inside each
bound. ``make stacheck`` of 2026-12-24, on the ``make block`` of the same day, with u_div0 driven
by cml_buf_4:

====== ================= ========== =================== ========== ========== ======
Corner CK slew           Q load     Q_N load            Edge of Q  OpenSTA    ngspice
====== ================= ========== =================== ========== ========== ======
tt     7.97 ps           19.73 fF   21.37 fF            rise       8.38 ps    8.68 ps
tt     7.97 ps           19.73 fF   21.37 fF            fall       9.64 ps    9.62 ps
ss     9.49 ps           20.75 fF   22.36 fF            rise       10.36 ps   10.61 ps
ss     9.49 ps           20.75 fF   22.36 fF            fall       12.27 ps   12.39 ps
====== ================= ========== =================== ========== ========== ======

The ratios are 0.966 and 1.003 at tt and 0.976 and 0.990 at ss.

Pulse widths are not judged. OpenSTA reads the divider's min_pulse_width groups, but its pulse
width check at u_div0/CK asks for a high pulse of 0 ps at tt, where it finds 7.24 ps
(``report_check_types -min_pulse_width`` after block/sta.tcl's setup, on the redrawn cells), so
it does not use them. By the tt Liberty table, at u_div0/CK's slew of 7.97 ps behind cml_buf_4
(``make block`` of 2026-12-24) the least high pulse is 9.22 ps (between 7.39 ps at 4.27 ps and
13.43 ps at 16.46 ps), above the half period of 7.84 ps at the committed rate. The divider's committed rate holds for the sine
of the rate finder, whose 20 % to 80 % time is 3.21 ps, and ``make libcheck`` checks that story; the
block's first divider, behind cml_buf_4, is not shown to divide at that rate (plan:block:pulse_width).

Results
-------

From ``make block`` of 2026-12-24, with cml_buf_2 and cml_buf_4, and the routed check of
``signoff run`` on it.

=================================== ==========================================
Figure                              Value
=================================== ==========================================
die                                 268.80 um x 148.74 um
core                                244.80 um x 124.74 um, 3 rows of 510 sites
cells                               13 cells and 113 fillers (112 cml_fill_4,
                                    1 cml_fill_1)
cell area                           21,575.0 um2, 71 % of the core
signal wire                         1,165 um Metal3, 1,074 um Metal4
router's rule violations            0
routed check                        DRC clean, 183 devices match in LVS
largest Q to CK net, Cg + 2 Cc      half_n, 8.84 fF, Cc 1.42 fF (stated load 20 fF)
=================================== ==========================================

The routed Q to CK nets are quarter_n (5.40 fF), quarter (5.00 fF), half (2.71 fF) and half_n
(1.84 fF), and the SPEF gives each of them a Cc of 0. quarter and quarter_n run side by side for
58.38 um on Metal4 tracks 7.20 um apart, and half and half_n come no closer than 24.96 um, so
what coupling they have lies within Cg under the installed rules. Whatever the split of
quarter_n's 5.40 fF, its Cg + 2 Cc is at most twice that, 10.8 fF, under the stated 20 fF.
quarter_n is a Metal4 wire of 63.00 um, which the area and edge capacitances of the kit's
technology LEF (Metal4 8.94e-6 pF/um2 over its 0.20 um width and 4.50e-5 pF/um on each edge) put
at 5.78 fF in a hand calculation, 7 % above OpenRCX. The stated load stays at 20 fF, and the load
check calls for no new rate.
