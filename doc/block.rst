Demo block
==========

cml_demo (block/cml_demo.v) divides a clock by 8 with three cml_div2_1 in a chain and retimes a
data input on the divided clock with a cml_latch_1. Buffers take the inputs in and drive the
retiming clock, and cml_ef_1 followers drive the outputs. Every row cell of the library is in it,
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
ROW_0   vb0    u_bias0, u_ck_in (cml_buf_1), u_div0
ROW_1   vb1    u_bias1, u_div1, u_d_in (cml_buf_1), u_retime (cml_latch_1)
ROW_2   vb2    u_bias2, u_div2, u_ck8 (cml_buf_1), u_q_out and u_ck8_out (cml_ef_1)
======= ====== ================================================================

Floorplan and placement
-----------------------

The netlist gives each row its own VB net, and the script makes one row for each VB net, in the
order of their names. The rows alternate between N and FS, so two neighbouring rows share a
rail. The core is as wide as the fullest row's cells at 80 % utilisation, rounded up to whole
sites, and the die leaves 12 um around it for the pins. OpenROAD's global placer spreads the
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
landings of one cell that must never share a span are the divider's XM/XQ4B collector and
XM/XRL2 load, 5.42 um apart and 4.04 mA together. With stacks 2.21 um wide, a pitch below
5.42 + 2.21 um always puts a stack between them. tests/test_block.tcl checks the divider's row
with stacks at a pitch of 9.16 um, where one span holds both and the build stops with that span
named, and at 9.15 um, where the load lands on the next stack.

In ``make block`` of 2026-12-23 the largest spans carry 2.58 mA (VCC) and 2.78 mA (VEE, the two
pull-downs of u_q_out), against 3.0 mA.

The script does not check the grid above the stacks. By hand, from the spans that ``make block``
wrote (build/block/spans.txt), the most that the spans between two straps of one net add up to
on one Metal5 rail, with both rows beside it, is 6.61 mA, against 10.08 mA for 5.04 um of Metal5
at 2 mA/um even if it all flowed one way. The most that the spans on both sides of one strap add
up to is 9.18 mA, against 21 mA for 15 TopVia1 cuts at 1.4 mA.

Routing
-------

Signals are routed on Metal2 to Metal5. The pins are the cells' Metal3 tracks, which the router
reaches with Via3 from Metal4. The abstracts obstruct Metal1 and Metal2 whole (template
document, Pins).

The routed wires are extracted by OpenRCX with the installed flow's SG13G2 rules. The largest
routed capacitance of a net from a divider's Q to a CK must not be above the divider's stated
wire load, divider_cw_ff in signoff/escml.toml, or the build stops (block::divider_loads,
block::check_load). The stated load is raised, never lowered, to the largest such net, and the
rate is then found again with ``make char``.

Results
-------

From ``make block`` of 2026-12-23 and the routed check of ``signoff run`` on it.

=================================== ==========================================
Figure                              Value
=================================== ==========================================
die                                 220.32 um x 148.74 um
core                                196.32 um x 124.74 um, 3 rows of 409 sites
cells                               12 cells and 86 fillers (81 cml_fill_4,
                                    2 cml_fill_2, 3 cml_fill_1)
cell area                           17,882.7 um2, 73 % of the core
signal wire                         787 um Metal3, 1,012 um Metal4, 26 um Metal5
router's rule violations            0
routed check                        DRC clean, 148 devices match in LVS
largest Q to CK net                 quarter_n, 6.46 fF (stated load 20 fF)
=================================== ==========================================

The routed Q to CK nets are quarter_n (6.46 fF), quarter (6.36 fF), half (3.84 fF) and half_n
(2.05 fF). quarter_n is a Metal4 wire of 60.48 um and 0.96 um of Metal3, which the area and edge
capacitances of the kit's technology LEF (Metal4 8.94e-6 pF/um2 over its 0.20 um width and
4.50e-5 pF/um on each edge) put at 5.64 fF in a hand calculation, 13 % under OpenRCX. The stated load stays at
20 fF, and the divider's rate is unchanged.

The block's timing is not checked yet. OpenSTA's max_transition on the divider clock nets and
max_capacitance on the divider outputs need the Liberty views of cml_div2_1 and cml_latch_1, which
come with the sequential Liberty (plan:block:sta_limits). The Liberty files hold cml_buf_1,
cml_ef_1, cml_bias_1 and the fillers so far.
