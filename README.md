# escml

escml is a current-mode logic cell library for IHP SG13G2. Its cells switch npn13G2 HBTs with
rppd loads from VCC = 3.0 V (2.85 V to 3.15 V, 0 C to 85 C junction temperature), and every port
of a logic cell is a differential pair with a 250 mV swing just below VCC. Each layout is drawn
from the cell's schematic netlist by a Magic 8.3 Tcl synthesiser, which reads every width,
spacing, enclosure and current limit from the kit at run time. The cells share one row template
(doc/template.rst), so they abut and can be placed by OpenROAD like standard cells. Their timing
views (lib/escml_tt.lib, lib/escml_ss.lib), the specify delays of their Verilog models and their
datasheet (doc/datasheet.rst) are characterised with ngspice on the extracted layouts.

## Cells

| Cell | Function | Ports besides VCC and VEE | Size (um) |
|---|---|---|---|
| cml_buf_1 | buffer, one unit tail of 2.5 mA | A A_N Y Y_N VB | 19.20 x 41.58 |
| cml_buf_2 | buffer, two slices of cml_buf_1, 50 ohm output | A A_N Y Y_N VB | 36.00 x 41.58 |
| cml_buf_4 | buffer, four slices of cml_buf_1, 25 ohm output | A A_N Y Y_N VB | 72.00 x 41.58 |
| cml_latch_1 | D latch, transparent while CK is high | D D_N CK CK_N Q Q_N VB | 36.00 x 41.58 |
| cml_ef_1 | emitter-follower pair, level-0 in, level-1 out, for block outputs into 50 fF | A A_N Y Y_N VB | 19.20 x 41.58 |
| cml_div2_1 | static divide-by-2, Q toggles at every rising CK | CK CK_N Q Q_N VB | 75.84 x 41.58 |
| cml_bias_1 | tail bias, drives VB from a VBE reference | VB | 23.52 x 41.58 |
| cml_fill_1, cml_fill_2, cml_fill_4 | fillers of 1, 2 and 4 sites: rails, bias track and substrate ring, no device | VB | 0.48, 0.96, 1.92 x 41.58 |

A port with the suffix _N is the complement of its partner and is always driven with it. VB is
the tail-bias rail, which runs along the bottom of every row. cml_ef_1 has no tail, and its VB is
the bias track alone, so that a row's VB stays one net through it. Its outputs are one VBE below
level 0 (level 1) and drive only block outputs and loads outside the library.

The latch is one latch of the static divider of the ultra low-power reference paper (Fig. 1):
data and hold pairs at level 0, a clock pair at level 1 driven by its own followers, one unit
tail and 100 ohm rppd loads. Its clock followers XQ4A and XQ4B differ from the plan's Nx = 1:
they are npn13G2 with Nx = 2 at the same 1.25 mA, because with Nx = 1 the stack bench gave
1.91 mA per emitter at 3.15 V and 85 C while they charge the clock pair, above the template's
1.8 mA per emitter for which the wires are sized (``make emitter``). cml_ef_1's followers are
Nx = 2 for the same reason, where Nx = 1 peaked at 2.9 mA into 50 fF, above the PCell's rating.
The pull-downs of both are 1.59 kOhm rppd (w = 1.9 um, l = 11.32 um) for 1.25 mA.

cml_buf_2 and cml_buf_4 are two and four slices of cml_buf_1 with their inputs and outputs
joined, drawn from flat schematics. Each slice keeps its own pair, series diode, unit tail,
emitter resistor and two 100 ohm loads, so the swing is that of cml_buf_1, the output
resistance falls to 100/N ohm and no supply landing carries more than one unit current. The
loads of one output are in parallel, and the synthesiser shares the output's current among them
by conductance before it checks their width (doc/template.rst, Wires and currents). The landings
that conduct together (the loads of one output, the emitter resistors) lie at least 5.23 um apart
(cml_buf_2's two Y loads, where its slices face each other) and at least 15.4 um apart in
cml_buf_4, more than the 4.99 um of a block's rail span between via stacks, so no span holds two
of them wherever the cell is placed.

The divider cml_div2_1 is the loop of the same paper's Fig. 1, drawn from a schematic of two
cml_latch_1 instances. The slave takes CK and CK_N in the opposite order, and its outputs drive the
master's data pair crossed, so Q toggles at every rising CK. It has no reset, and either state can
occur at power-up. With CK held high while the supply ramps up it can come up with Q high. Q low is
only the start state that its Verilog model and the configuration's start key give to simulation. Q
and Q_N are the master's own collectors and close the loop, so every divider bench and the
committed rate use one stated load on them: the CK input of a second cml_div2_1 and 20 fF of wire
on each of Q and Q_N. The datasheet, doc/datasheet.rst, states it.

The two wires of every pair are drawn apart (doc/template.rst, Shields). A port's track is as long
as pin access needs, and where the tracks of a net and its complement overlap, a VCC or VEE track
lies between them. In the divider the master latch is drawn mirrored, so that its data pair lies
next to the slave's collectors that drive it. As first drawn, the divider's Q and Q_N ran side by
side across the cell with 9.9 fF between them; now the largest coupling of a pair in the unit
cells is 1.52 fF (``make coupling``), and the divider's fmax at tt went from 55.7 GHz to
69.1 GHz (below, The divider). In the buffer drives each output's tracks run across
every slice, and each net's columns cross the other's track. Their second slice (and fourth) is
listed in the opposite order, so that neighbouring slices face each other with the same output:
Y and Y_N of cml_buf_2 then couple 1.98 fF (2.39 fF in slice order), inside the template's pair
limit of 2.0 fF, and those of cml_buf_4 5.18 fF (5.98 fF), which misses it. cml_buf_4's pair is on the pending list
(plan:coupling), which `make coupling` reads, until the drive is redrawn.

| Area (um2, `signoff run`) | escml | Plan |
|---|---|---|
| cml_latch_1 | 1,496.9 | no figure |
| cml_ef_1 | 798.3 | no figure |
| cml_buf_2 | 1,496.9 | no figure |
| cml_buf_4 | 2,993.8 | no figure |
| cml_div2_1 | 3,153.4 | goal of 3,900 |

The other cells of the plan are on the pending list, signoff/pending.

## The demo block

cml_demo (doc/block.rst) divides a clock by 8 with three cml_div2_1, retimes a data input on the
divided clock with a cml_latch_1, and uses every row cell: a cml_buf_4 on the clock input that
drives the first divider alone, a cml_buf_1 on the data input, the last divider's own cml_buf_1
and behind it a cml_buf_2 that drives the retiming clock into the latch and the CK8 follower,
cml_ef_1 on the outputs and one cml_bias_1 in each of its three rows. OpenROAD places and
routes it (block/flow.tcl), fills every gap in a row with the fillers, and lays a Metal5 rail over
every cell rail, fed by TopMetal1 straps and joined to the cell rail by via stacks every 7.2 um.
The build stops when a row's VB is not one net with exactly one driver, when a span of a cell rail
between two stacks carries more than 3.0 mA at 3.15 V and 85 C, when a row cell alone would load
a span past that limit at any of the 15 offsets of the stack pitch, turned either way, or when a routed net from a
divider's Q to a CK loads the divider with more than its stated wire load of 20 fF, counting the
coupling to its complement twice (Cg + 2 Cc), since the two swing in antiphase. KLayout merges
the routed DEF with the cells' GDS, and the routed check of `signoff run` passes on it: DRC clean
and 183 devices matched in LVS.

OpenSTA then times the routed block with each corner's Liberty and OpenRCX's SPEF, with CK at the
divider's committed rate (block/sta.tcl), and the build stops on a divider clock pin slower than
max_transition or a divider output above max_capacitance. In `make block` of 2026-12-24 the
slowest divider clock pin is 13.2 ps against 63.5 ps at tt (16.3 ps against 58.1 ps at ss), the
heaviest divider output 22.6 fF against 33.8 fF (22.9 fF against 35.0 fF), and the retiming latch
u_retime has a setup slack of 0 ps with 54 ps (67 ps) left to its closing edge. `make stacheck`
puts OpenSTA's CK to Q delay of the first divider within 2 % of ngspice on the extracted divider
with that net's load. OpenSTA does not apply the divider's pulse width limits, and by its Liberty
table the first divider, behind the cml_buf_4, is not shown to divide at the committed rate
(doc/block.rst, Timing; plan:block:pulse_width).

## Liberty and models

lib/escml_tt.lib and lib/escml_ss.lib hold every cell of the library: cml_buf_1, cml_buf_2,
cml_buf_4, cml_ef_1, cml_latch_1 and cml_div2_1 with their arcs, cml_bias_1 and the fillers with their pins alone. The
units are ps, V, mA, fF and mW. VCC and VEE are pg_pins, and so is VB, with pg_type
internal_power, so that OpenSTA does not time it and the block flow does not route it
(doc/template.rst, Pins). A and A_N always switch together, so each output of a pair has an arc
from both: A to Y and A_N to Y_N positive_unate, A to Y_N and A_N to Y negative_unate, with the
same tables. Thresholds are 50 % for delays and 20 % and 80 % for slews, each taken on the pin's
own settled swing, and the delay tables are NLDM, five input transitions by six loads. Each axis
runs between the ends below in even steps of the square root of its variable, which spreads the
error of linear interpolation evenly where an output edge turns from following its input to
following its load.

cml_latch_1 is a latch group (enable CK, data_in D, Q = IQ, Q_N = IQN). Its outputs have
combinational arcs from D and D_N and rising_edge arcs from CK (falling_edge from CK_N), and D has
setup_falling and hold_falling against CK, 3 by 3 by the CK and D transitions. cml_div2_1 is an
ff group (clocked_on CK, next_state IQN) whose simulation starts with Q low, the configuration's
start key. Its outputs have rising_edge arcs from CK and falling_edge arcs from CK_N, its
max_capacitance on Q and Q_N is its stated load (the CK of a second divider and 20 fF), and CK
has min_pulse_width groups, high and low, by the CK transition.

| Index end | tt | ss | Made by |
|---|---|---|---|
| fastest edge (first input transition) | 4.27 ps | 4.77 ps | the fastest output edge of cml_buf_1 into 2 fF, driven by a 10 ps edge |
| max_transition (last input transition), every input | 63.5 ps | 58.1 ps | two thirds of the divider's slowest dividing clock edge (doc/datasheet.csv) |
| max_capacitance of cml_buf_1 (last load) | 437.6 fF | 372.0 fF | bisection: the slowest output edge, driven by a 10 ps edge, stays within max_transition |
| max_capacitance of cml_ef_1 | 501.0 fF | 372.0 fF | the same |
| max_capacitance of cml_latch_1 | 414.5 fF | 343.0 fF | the same, D to Q with CK high |
| max_capacitance of cml_div2_1 | 33.8 fF | 35.0 fF | its stated load, from doc/datasheet.csv |

These are the index ends of the redrawn cells (`make char` of 2026-12-23 and of 2026-12-24).
The slowest dividing clock edge fell from 125.8 ps to 95.3 ps at tt when the divider's clock
input lost most of its wiring (32.6 fF to 13.8 fF), so max_transition and with it every
max_capacitance came down.

The characteriser runs one ngspice job a table point (char/arcs.tcl), with both outputs loaded
alike and straight ramps between the level-0 levels. A buffer or follower's job has a rise and a
fall of its input pair; the latch's D jobs do the same with CK held high. The latch's CK jobs and
the divider's follow the way that sign-off walks to the state before the edge, a vector every
2 ns from its start state: CK falls, D moves and CK rises, or, for the divider, CK rises and
falls before each measured rise. The wait matters: the emitter node of the latch's data pair
floats while CK is low, and its CK to Q delay at 40 ps and 134 fF grew from 15.7 ps after 0.3 ns of CK low to
16.8 ps after 2 ns and 17.5 ps after 4 ns (probe of 2026-12-23). Each level of D therefore has its
own copy of the latch in the run, started at its own operating point. A second job a cell and
corner takes each input's capacitance as charge over swing, the energy of each edge of a pair
from the cell's own VCC with sign-off's 50 ps edge and 2 fF, and the supply current, from which
cell_leakage_power is VCC times that current. The fixture feeds cml_bias_1 from a
voltage-controlled copy of VCC, in the characteriser and in signoff/escml.toml alike.

char/constraint.tcl searches the latch's setup and hold and the divider's least pulse widths,
one job a table point. Its criteria (the latch captures or holds, the divider toggles exactly
once) and the search are written in the datasheet document (Setup, hold and pulse width). At tt,
with CK and D both at 16.5 ps, setup is -1.07 ps and hold 1.46 ps for a rising D; the least
pulse widths at the fastest edge are 7.39 ps high and 5.05 ps low.

char/liberty.tcl writes build/lib/ from the jobs, and char/specify.tcl fills the specify block of
each model in build/verilog/ from the typical Liberty: each path delay is the table's value,
interpolated as OpenSTA reads it, at the geometric mean of its first and last input transitions
and of its first and last loads (16.46 ps and 31.66 fF for cml_ef_1 at tt), and the latch's
$setuphold the larger of the rise and fall constraints at the middle of its table. The paths and
checks are part of each model's source in verilog/, edge paths as (posedge CK => (Q : D)), and
the generator fills only their figures: it fails when a Liberty arc has no path, a path has no
arc or another edge, or a setup and hold has no $setuphold.

`signoff run` passes the liberty check on every cell at both corners (98 of 98 items) and the
arcs check on 635 of 635 items with arc_error_ps = 0.5 (`signoff run` of 2026-12-24). Among them
are the latch's 160 delay and slew items, its setup and hold, each worked 0.5 ps beyond the table
and disturbed 2 ps short of it, the divider's 80 delay and slew items and its pulse widths, and
the latch's input energies, which sign-off compares where the outputs stay. Sign-off adds three
items about the sharpest bend of a table where it finds one, so the count moves from build to
build. Sign-off reaches each CK to Q edge of the divider by a walk from its start state, a vector
every 2 ns, and the divider's table runs reach both measured rises after CK was high and low for a
vector each. `make libcheck` times the rise at sign-off's grid point in a second run on Q's
settled levels: 10.251 ps against 10.254 ps in the table at ss (39.22 ps, 10.34 fF), where
sign-off's own run gives 10.22 ps.

`make libcheck` covers what sign-off does not simulate. It compares the energies of cml_buf_1
and cml_ef_1 with a second ngspice run whose integrals ngspice takes itself (cml_buf_1 at tt:
0.699 fJ against 0.699 fJ for the edge with A rising), checks each max_capacitance by a run at
it and one bisection step heavier, and compares the VB of each corner's voltage_map with a hand
calculation from VBE and the bias cell's resistor ratio (1.1400 V against 1.1479 V at tt). For
the divider it checks that max_capacitance is the stated load, and that the committed rate and
the Liberty tell the same story: each half of the clock period at the committed rate is no
shorter than the least pulse width of that level at the slew of the rate finder's sine
(3.21 ps at 63.75 GHz). At tt that is 6.87 ps high against a half period of 7.84 ps, at ss
9.05 ps against 10.53 ps. It also times the divider's CK to Q rise at one table point in a
second run, after the same walk as the table's runs, on Q's settled levels.

`make between` (char/between.tcl) runs every drive of every cell with arcs again at the middle of
every interval of both indices of its Liberty tables, at both corners, with the characteriser's
ramps, loads and thresholds, one job a drive and corner. It compares each delay and transition
table there, interpolated as OpenSTA does, with the run, against 5 % or 2 ps, whichever is more.
Sign-off re-simulates a table only at its points, and OpenSTA reads between them. A cell with a
row plan:between:CELL in signoff/pending has its misses listed as open; such a row fails once
its cell holds. In `make between` of 2026-12-24 all 4,480 comparisons hold. The closest is
cml_ef_1's falling transition at tt, 41.65 ps in the table against 39.90 ps at 33.67 ps and
263.38 fF, 0.88 of its bound; every other cell stays within 0.68 of it.

## Building and testing

    make          # every cell's GDS and LEF, its extracted netlist, the demo block, Liberty, models and datasheet
    make block    # the cells' landing currents, then the demo block, in build/block/
    make -j2 char # the divider's rate and sensitivity, Liberty, the models' delays, the datasheet and
                  # the divider study's plots, in a pool of jobs
    make -j2 test # unit tests, the pair coupling of every built cell (make coupling), signoff run
                  # signoff/escml.toml, then the checks of emitter and pull-down currents, of Liberty
                  # (make libcheck), of the datasheet (make crosscheck), of the block's timing
                  # against ngspice (make stacheck) and of the Liberty tables between their
                  # points (make between)

`make` writes only under build/. The committed abstracts in lef/, the Liberty files in lib/, the
models in verilog/, the datasheet, the divider's sensitivity curve (doc/sensitivity.csv) and the
plots of the divider study (doc/divider_*.svg), and the cells' landing currents
(doc/landings.csv) are compared with the rebuilt ones by sign-off. After a change to a cell,
`make update` copies them into lef/, lib/, verilog/ and doc/.

`make char` runs the divider's rate finder, char/rate.tcl, once for each corner of the
specification on the extracted divider and bias cell. It bisects, in 7 fixed steps between 20 GHz
and 100 GHz, for the highest clock at which the divider divides and every Q4 keeps at least 10 %
of its mean current, at the corner and in 20 mismatch samples of its own seeds (101 to 120). It
also finds the highest clock that divides, the supply current there, the lowest listed clock that
divides, and the slowest clock edge that still divides at 0.5, 1 and 2 GHz. char/cells.tcl
measures every other cell at each corner, one job a cell and corner, and char/kit.tcl reads the
kit's Liberty for the comparison. char/reference.tcl bisects the fmax of the reference schematic,
benches/reference/div2_reference.spice, from the rate of the same build upward, on the divider's
load and drive, and takes its supply current at that rate. The rows of all of them make
build/doc/datasheet.csv, one figure a row, and char/datasheet.tcl writes build/doc/datasheet.rst
from it. char/sens.tcl bisects the divider's least sine amplitude at every listed clock from
4 GHz to the rate of the same build, one job a clock and corner, measures its self-oscillation
frequency and records its Q4 currents at the rate; gnuplot draws the divider study's two plots
from them (char/plots/). The sign-off benches div_sweep, div_rate, div_edge, div_sens and div_ref
(char/bench.tcl) run the same decks, from char/divider.tcl and char/sens.tcl, at the committed
figures of doc/datasheet.csv and doc/sensitivity.csv. Where a figure is a boundary that the
characteriser searched (the rate, the slowest edge, each least amplitude), the bench also runs one
search step beyond it, which must fail.

Every job of `make char` records its core-seconds and its kind (char/cost.sh), and `make char`
ends with a table of them by kind (char/cost.tcl): table points, CK table points, constraint
searches, limits and pins jobs, and rate and datasheet jobs. The table also projects the sum for
the twelve cells of the plan, from each kind's mean cost and the number of jobs of that kind that
the twelve cells will need, against the characterisation line of 20 minutes on two cores.
char/liberty.tcl writes, besides the two Liberty files, a stage Liberty of each corner under
build/stage/ with the central and sequential cells alone (cml_buf_1, cml_ef_1, cml_latch_1,
cml_div2_1), and char/stagecheck.tcl stops the build when its cells differ from those of
signoff/escml_stage.toml, the configuration on which CI gives the sequential stage's verdict.

`make coupling` (char/coupling.tcl) reads every extracted netlist in build/extracted/ and lists,
for each pair of nets X and X_N, the coupling Cc between them and each wire's Cg + 2 Cc. It fails
when a pair couples more than the row template's limit of 2.0 fF (doc/template.rst, Shields),
and prints the divider's four collector nets against their budget.

The synthesiser alone runs as

    ESCML_CELL=cml_buf_1 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc synth/synth.tcl

and writes build/gds/NAME.gds, build/lef/NAME.lef and a placement report build/synth/NAME.txt.
A netlist that cannot be read, an unknown device, an Nx outside 1 to 10, a resistor too narrow
for its current (or for its share of the current of the resistors in parallel with it) or a net
that cannot be routed stops it with a message that names the line, device or net, and removes
that cell's outputs.

A schematic may instance other library cells, as cml_div2_1 instances cml_latch_1. Each instance
is placed as that cell alone would be, from left to right, and its nets are routed in that cell's
order. A net that joins two instances has a Metal3 track in each, and a junction between them
holds one Metal2 jog per such net and a Metal1 strap, so neither instance's tracks meet the
other's. An instance may be drawn mirrored, and of the narrowest placements that route the one
with the shortest tracks between instances is kept. Every track is as wide as the current of each
stretch between two terminals needs (the smaller side's sum, or on a net of parallel loads and
collectors the most that the loads' shares and the collectors can leave unbalanced), a port's track is as long as pin
access needs (0.78 um at least, crossed by two Metal4 tracks), and the two tracks of a pair are
never neighbours: a VCC or VEE shield lies between them where they overlap.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, abstracts, abutment, benches, the routed block, and the comparison of committed views |
| Magic 8.3 | the synthesiser |
| KLayout 0.30 with the kit's PCells | device generation (synth/devices.py), merging the routed block with the cells (block/merge.py) |
| OpenROAD 26Q2 | the demo block: placement, fillers, pdngen, global and detailed routing, OpenRCX |
| OpenRCX rules of the installed flow ($FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules) | extraction of the block's routed wires; the kit has no OpenRCX rules |
| OpenSTA 3.1.0, Yosys 0.69+post | read the Liberty files in `signoff run`; OpenSTA in OpenROAD times the demo block (block/sta.tcl) |
| ngspice 45 | the benches, run by `signoff` |
| tclsh 8.6 and tcllib | rules stage, tests, per-device current check |
| pdftotext (poppler-utils) | reading the current limits from the SG13G2 Process Specification |
| gnuplot 6.0 (gnuplot-nox) | the plots of the divider study (char/plots/) |
| IHP SG13G2 0.3.0 in $PDK_ROOT | rule deck, technology LEF, PCells, models |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints.

## Results

From the `signoff run signoff/escml.toml` of 2026-12-24 (clean clone at 61c37cb) on the
extracted layouts that `make` builds from this version. The rows of stack, swing and bias are simulated at both corners, tt and
ss (worst-case HBT, resistor and capacitor models), at 2.85 V and 3.15 V and at 0 C and 85 C; the
divider's rows at tt (3.0 V, 27 C) and ss (2.85 V, 85 C).

| Row | Figure | Limit | Measured |
|---|---|---|---|
| stack_vce | largest VCE of any npn13G2, 10 GHz transient | at most 1.4 V | 1.308 V (cml_bias_1 XQF) |
| stack_vbc | largest VBC of a conducting npn13G2 | at most 0.4 V | 0.303 V (XQ2 of the cml_buf_1 that loads the buffer) |
| bias_swing | swing of a unit tail biased by cml_bias_1 | 200 mV to 320 mV | 234.7 mV to 261.7 mV |
| swing_min | smallest output swing of every logic cell | at least 200 mV | 224.7 mV (cml_ef_1 Y) |
| ef_swing | output swing of cml_ef_1 into 50 fF, 10 Gb/s | at least 200 mV | 237.7 mV (ss) |
| div_static | listed clocks from 0.5 GHz to the committed rate that do not divide | none | none of 22 (tt) and 21 (ss) |
| div_fmax, div_fmax_tt | highest clock that divides | at least 40 GHz, 50 GHz at tt | 52.01 GHz (ss), 69.13 GHz (tt) |
| div_rate_floor, div_rate_floor_tt | committed reported rate | at least 40 GHz, 50 GHz at tt | 47.5 GHz (ss), 63.75 GHz (tt) |
| div_rate | divides at the committed rate | yes | yes at both corners |
| div_q4 | least Q4 current over its mean at the committed rate | at least 0.1 | 0.204 (tt), 0.265 (ss) |
| div_rate_mismatch | divides at the committed rate in 10 mismatch samples (tt) | all | all 10 |
| div_ref_fmax | fmax of the extracted divider over its reference schematic's | 0.6 to 1.05 | 0.785 (tt), 0.799 (ss) |
| div_ref_power | supply power of the extracted divider over its reference schematic's | 0.95 to 1.05 | 1.001 (tt), 1.001 (ss) |
| div_ref_fmax_layout (project) | the same fmax ratio at tt | at least 0.8 | 0.785, missed (signoff/pending) |
| div_clock_slew | slower of the Q and cml_buf_1 slews over the divider's max_transition | at most 1 | 0.31 (ss), 0.24 (tt) |
| div_sens | largest least sine amplitude, 4 GHz to the committed rate, peak to peak on each wire | at most 250 mV | 122 mV (tt), 136 mV (ss), both at 4 GHz |
| div_fosc | self-oscillation frequency with CK and CK_N held | at least 1 GHz | 20.308 GHz (tt), 16.475 GHz (ss) |

The stack bench covers cml_buf_1, cml_buf_2, cml_buf_4, cml_bias_1, a clocked cml_latch_1, a
second latch held at the clock crossing (CK and CK_N both 125 mV below VCC), cml_ef_1 into 50 fF
and a clocked cml_div2_1 on its stated load, all on one VB. The crossing latch's tail has
VBC = 0.217 V at ss, 2.85 V and 0 C, and the divider's largest VCE is 1.242 V (slave tail, tt,
3.15 V, 85 C). The slices of cml_buf_2 and cml_buf_4 keep the largest VCE of cml_buf_1's devices to within
1 mV, and their largest VBC is up to 11 mV higher (0.292 V at tt, 3.15 V and 0 C), since their
outputs drive 20 fF alone. At ss, 2.85 V and 85 C the swings are 231.1 mV (cml_buf_1, cml_buf_2 and cml_buf_4,
each driven and loaded by its own kind), 230.4 mV (cml_latch_1), 224.7 mV (cml_ef_1) and 228.0 mV
(cml_div2_1, settled levels at a 1 GHz clock). With the two drives' six tails more on the
bench's one cml_bias_1, VB at that corner is 1.089 V, and the swings are about 1 mV below those of
2026-12-23. The bench ef gives a delay of 2.43 ps (tt)
and 3.01 ps (ss) from cml_ef_1's input to its output into 50 fF, driven by cml_buf_1.

### Datasheet of every cell

`make char` of 2026-12-23 on the redrawn cells, and of 2026-12-24 for the buffer drives, gives
these figures in doc/datasheet.csv and doc/datasheet.rst, where
the conditions are stated. Each cell is driven by and drives a cell of its own kind, with 20 fF
of wire on each output (cml_ef_1: driven by cml_buf_1, into 50 fF), and the maximum rate is the
highest 1010 rate at which both outputs still swing 200 mV, bisected in 7 steps.

| Cell | Swing (mV), tt / ss | Supply (mA), tt / ss | Delay (ps), tt / ss | Maximum rate, tt / ss |
|---|---|---|---|---|
| cml_buf_1 | 249.4 / 232.4 | 2.501 / 2.193 | 4.40 / 5.30 | 71.25 / 50.0 Gb/s |
| cml_buf_2 | 248.8 / 232.5 | 5.001 / 4.383 | 3.93 / 4.76 | 86.25 / 58.75 Gb/s |
| cml_buf_4 | 250.5 / 231.8 | 9.998 / 8.751 | 3.71 / 4.54 | 93.75 / 62.5 Gb/s |
| cml_latch_1, D to Q | 249.4 / 231.8 | 5.065 / 4.378 | 6.66 / 8.15 | 42.5 / 27.5 GHz clock |
| cml_ef_1 | 243.7 / 227.3 | 2.561 / 2.191 | 3.18 / 3.87 | 71.25 / 52.5 Gb/s |
| cml_bias_1 | 250.1 / 234.7 (unit tail) | 1.816 / 1.566 | | VB 1.140 / 1.091 V |
| cml_div2_1, CK to Q | 249.3 / 231.1 | 10.15 / 8.78 at fmax | 10.98 / 13.74 | 63.75 / 47.5 GHz clock |

With the input wiring gone from the pins, cml_buf_1's input capacitance fell from 21.8 fF to
16.5 fF at tt, so its stated load fell from 41.8 fF to 36.5 fF and its delay from 4.94 ps to
4.40 ps.

Each drive's delay into one and into four inputs of its own kind, each with 20 fF of wire on
each output (``make char`` of 2026-12-24):

| Drive | Load, one input / four (fF), tt | Delay into one input (ps), tt / ss | Delay into four (ps), tt / ss |
|---|---|---|---|
| cml_buf_1 | 36.5 / 88.6 | 4.40 / 5.30 | 9.34 / 10.89 |
| cml_buf_2 | 52.6 / 145.6 | 3.93 / 4.76 | 8.87 / 10.55 |
| cml_buf_4 | 96.5 / 310.6 | 3.71 / 4.54 | 8.86 / 10.34 |

A drive of N slices has N times the input capacitance and a 100/N ohm output, so four inputs of
its own kind add about the same delay to every drive. `make crosscheck` compares the added delay
(the mean of the rising and falling outputs) with ln 2 times 100/N ohm times the added load:
3.39 ps against 3.22 ps for cml_buf_2 and 3.57 ps against 3.71 ps for cml_buf_4 at tt, inside its
25 %. The larger of the two edges alone would be 40 % to 55 % above the hand figure, because the
rising output is the slower one, and so the mean is compared. The drives' higher maximum rates
come from the fixed 20 fF of wire, which weighs less on a larger drive.

The latch's highest clock lies below the divider's reported rate because the two ask for
different things: the latch must pass new data to a loaded latch with 200 mV on each wire, while
the divider need only toggle with the output crossing ±50 mV differentially. The input
capacitance in these loads is the large-signal charge over swing, 16.5 fF for cml_buf_1 at tt.

`make crosscheck` compares cml_buf_1's figures at both corners with a second value: the swing with
RL from the kit's rppd card times the tail current at the operating point (ratio 0.996 at tt and
0.986 at ss), the supply current with the operating point (1.000), the delay with the differential
zero crossings of a separate run (1.018 and 1.010), and the maximum rate with the small-signal
bandwidth of the chain, as π f3dB / atanh(200 mV / swing) for a single-pole stage (0.970 and 0.885
against a limit of 30 %).

Against the kit's standard cells at 1.2 V and 25 C (char/kit.tcl, from the kit's typical
Liberty), at cml_buf_1's input transition of 9.46 ps and stated load of 36.5 fF, sg13g2_buf_1
takes 147.9 ps where cml_buf_1 takes 4.40 ps, and sg13g2_dfrbp_1 wired as a toggle reaches a
2.26 GHz clock where cml_div2_1 reaches 63.75 GHz. The CML cells pay in power and area:
cml_buf_1 draws 7.50 mW at any rate against 0.032 mW for the kit's buffer at 1 Gb/s, and is
798.3 um2 against 7.26 um2. cml_div2_1 draws 30.45 mW against 0.473 mW and is 3,153.4 um2
against 52.6 um2. Each of the kit's larger buffers taken at the input transition and loads of
the escml drive of the same size: sg13g2_buf_2 takes 129.5 ps into cml_buf_2's 52.6 fF and
259.4 ps into its 145.6 fF (cml_buf_2: 3.93 ps and 8.87 ps), sg13g2_buf_4 143.1 ps into 96.5 fF
and 292.7 ps into 310.6 fF (cml_buf_4: 3.71 ps and 8.86 ps), at 9.07 um2 and 14.52 um2 against
1,496.9 um2 and 2,993.8 um2.

### The divider

`make char` of 2026-12-23 on the redrawn divider committed these figures to doc/datasheet.csv,
and the `signoff run` of the same day gave the same fmax and power in div_sweep. Every figure is on
the stated load.

| Figure | tt, 3.0 V, 27 C | ss, 2.85 V, 85 C |
|---|---|---|
| reported rate (corner and 20 mismatch samples) | 63.75 GHz | 47.5 GHz |
| fmax, highest clock that divides | 69.13 GHz | 52.01 GHz |
| supply current at fmax | 10.15 mA | 8.78 mA |
| power per latch, Q4 included | 15.22 mW | 12.51 mW |
| power-delay product per latch at fmax | 110.1 fJ | 120.3 fJ |
| lowest listed clock that divides | 0.5 GHz | 0.5 GHz |
| slowest clock edge (20 % to 80 %) that divides at 0.5, 1 and 2 GHz | 95.3 ps | 87.2 ps |
| max_transition on CK and CK_N, two thirds of it | 63.5 ps | 58.1 ps |
| slew of Q into the stated load (2 GHz clock) | 15.1 ps | 18.0 ps |
| slew of cml_buf_1 into the stated load | 9.7 ps | 10.8 ps |
| fmax of the reference schematic | 88.11 GHz | 65.14 GHz |
| fmax over the reference's (div_ref) | 0.785 | 0.799 |
| supply power over the reference's at the rate (div_ref) | 1.001 | 1.001 |
| largest least sine amplitude, 4 GHz to the rate (div_sens) | 122 mV at 4 GHz | 136 mV at 4 GHz |
| least sine amplitude at the curve's minimum | 2 mV at 40.3 GHz | 6 mV at 32.0 GHz |
| self-oscillation frequency of Q, CK and CK_N held (div_sens) | 20.31 GHz | 16.48 GHz |

The divider study, doc/divider.rst, gives the sensitivity curve as a table and a plot, the
self-oscillation frequency against the curve's minimum, the Q4 currents at the reported rate as a
plot and the comparison with the ultra low-power reference paper at equal currents. The curve's
minimum lies at the listed clock nearest twice the self-oscillation frequency at both corners, and
`make crosscheck` reads the free-running run a second way, from the peak of its spectrum (20.31 GHz
against 20.308 GHz at tt).

Before and after the pairs were drawn apart:

| Figure, tt / ss | First drawing | Redrawn |
|---|---|---|
| reported rate | 53.125 / 40.625 GHz | 63.75 / 47.5 GHz |
| fmax | 55.69 / 42.48 GHz | 69.13 / 52.01 GHz |
| power-delay product per latch at fmax | 136.5 / 147.1 fJ | 110.1 / 120.3 fJ |
| fmax of the reference schematic on the stated load | 81.69 / 60.11 GHz | 88.11 / 65.14 GHz |
| fmax over the reference's | 0.682 / 0.707 | 0.785 / 0.799 |
| largest Cg + 2 Cc of the four collector nets | 34.6 fF (Q) | 20.1 fF (Q_N) |
| coupling between Q and Q_N | 9.92 fF | 1.52 fF |

The first drawing's figures are from `make char` of 2026-12-22 and, for the reference, from the
bench div_ref run on that build on 2026-12-23 (char/bench.tcl ref, outside sign-off); the
redrawn ones from `make char` and `signoff run` of 2026-12-23. The stated load is the CK input of
a second cml_div2_1 as drawn, so the redrawing lightened it too (32.6 fF to 13.8 fF of input
capacitance at tt), and the reference, on the same load, got faster as well: its fmax rose from
81.7 GHz to 88.1 GHz. The ratio therefore rose less than fmax did, and the project's row
div_ref_fmax_layout (0.8 at tt) is missed at 0.785 and stays on the pending list with its figure.

The ultra low-power reference paper (Table III) gives 113 fJ per latch at its best and 90.5 fJ at
the same currents as escml (60.0 GHz, 10.9 mW per latch). At 15.2 mW per latch escml matches
113 fJ at 67 GHz and would match 90.5 fJ at 84 GHz; with an fmax of 69.1 GHz it reaches 110.1 fJ
at tt, so the stretch row div_pdp_paper is met, while div_fmax_goal and div_pdp_goal are not
(signoff/pending). The reported rate lies 27.5 % above the floor of 50 GHz at tt and 18.8 % above
40 GHz at ss.

Both planted faults are caught in the same run. With every Q4 pull-down doubled
(half_follower_current) the divider still divides at its committed rate, but its least Q4 current
falls to 0.019 (tt) and 0.053 (ss) of its mean, under the floor of 0.1 (spec:div_q4). With the
slave's clock the wrong way round (crossed_clock_pair) 21 of 22 listed clocks at tt and 19 of 21
at ss fail to divide (spec:div_static).

`make followers` (char/pulldown.tcl) compares the follower pull-down currents of the stack bench
with a hand calculation from VBE and the rppd model at tt, 3.15 V and 85 C: 1.392 mA simulated
against 1.383 mA from the hand calculation for the latch's XR4A, and 1.392 mA against 1.383 mA for
cml_ef_1's XR1 (tolerance 10 %). The divider's pull-downs are the latch's and are not listed
separately.

The per-emitter collector current of every npn13G2 in the stack bench is compared with the
PCell's rating at its VCE by `make emitter` (char/emitter_current.tcl), which `make test` runs
after sign-off. The highest is 1.728 mA in cml_ef_1's XQ2 (tt, 0 C, 3.15 V) against a rating of
1.99 mA at its VCE of 0.99 V, and the divider's clock followers peak at 1.03 mA per emitter.

The swing follows VCC by about 68 mV/V (236.2 mV at 2.85 V and 256.6 mV at 3.15 V, tt and 85 C),
because the bias cell's reference current flows through XRF from VCC.

## Run times

Measured on the development machine (8 cores) on 2026-12-23, on the redrawn cells. The
synthesiser draws and routes four placements of each cell, and of a cell drawn from instances
each with every instance mirrored or not, and keeps the narrowest.

| Step | Time |
|---|---|
| synthesiser, cml_buf_1 (one Magic run, device generation included) | 3.0 s |
| synthesiser, cml_bias_1 | 2.8 s |
| synthesiser, cml_latch_1 | 4.6 s |
| synthesiser, cml_ef_1 | 4.5 s |
| synthesiser, cml_div2_1 (16 placements) | 11.8 s |
| `make -j6` of the datasheet: rate finder, reference and every cell | 338 s |
| `signoff run signoff/escml.toml`, 8 cores (2026-12-23, with div_sens and div_edge in its verify form) | 194 s |

In that `signoff run` the spec check took 110 s, every bench at both corners, and the two faults,
each a re-synthesis and its one row, 83 s. Before div_edge ran in its verify form the spec check
took 193 s.

Each divider bench that searches nothing itself runs a few decks. Run alone on one core of this
machine with sign-off's header and netlist (char/bench.tcl, 2026-12-23), they took:

| Bench | tt | ss |
|---|---|---|
| div_sens: two runs at each of 13 (tt) or 12 (ss) clocks, and the free-running run | 50.3 s | 87.2 s |
| div_edge, verify form: the committed edge at three clocks, one step slower until one fails, two slew runs | 30.6 s | 49.9 s |
| div_edge as it was at 1ad5645, bisecting the edge at each of the three clocks | 98.9 s | 188.4 s |

The verify form takes 207 s of one core off `signoff run`, and div_sens adds 138 s. The searches
stay in `make char`: the sensitivity search is one job a clock and corner, 195 s of one core at
tt and 349 s at ss (`make -j6 char` of 2026-12-23), and the edge search is part of the rate
finder's job as before.

`make block` took 63 s in the clean-clone CI on two cores of 2026-12-24 with the buffer drives
(24 s on 2026-12-23 with five cells): the landing currents, OpenROAD's placement, routing and
extraction, the sweep of every row cell through the stack pitch, and one OpenSTA run for each
corner. The router runs on one thread. It took 117 s on this machine before
(2026-12-23, at commit 650027f), most of it the detailed router's pin access to the cells' wide
Metal3 pins.

A clean clone runs .ci/run, package installation included, in 3,248 s with `taskset -c 0,1`
(run of 2026-12-24 at commit 426e11b, alone on the machine), with the delay tables on five input
transitions by six loads, the divider's table runs walked as sign-off walks, and `make between`
among the own checks. At 61c37cb, with five by five tables and without `make between`, it took
2,378 s the same way. The stages run in the order that the plan asks for: the central cells and
the routed block, judged by `signoff run --only drawn` (the drawn group, the routed check
included, which covers every row cell since the block holds them all); then characterisation,
whose central and sequential cells are judged by `signoff run signoff/escml_stage.toml --only
logic,liberty,arcs` on their stage Liberty; then the unit tests, the pair coupling of every
cell, the whole `signoff run`, which judges the buffer drives' logic, Liberty and arcs and every
bench, and the project's own checks. .ci/run stops at the first stage that fails.

| Stage | `taskset -c 0,1`, 426e11b, seven cells | `taskset -c 0,1`, 61c37cb, seven cells | Budget line, 12 cells, 2 cores |
|---|---|---|---|
| install, cells, extract | 27 s | 25 s | 2 min |
| block (landings, place and route, sweep, two OpenSTA runs) | 45 s | 43 s | 2 min |
| verdict: central cells and block (`--only drawn`) | 65 s | 59 s | 2 min |
| char (rate finder, sensitivity, reference, Liberty with its searches, models, datasheet, plots) | 1,611 s | 1,411 s | 20 min |
| verdict: sequential cells (stage configuration, `--only logic,liberty,arcs`) | 34 s | 26 s | 2 min |
| unit tests | 173 s | 141 s | 3 min |
| `signoff run` | 579 s | 515 s | 14 min |
| own checks (coupling, emitter, followers, libcheck, crosscheck, stacheck, between) | 714 s | 158 s | 4 min |
| total | 3,248 s | 2,378 s | 49 min |

The char stage and the own checks are over their lines (plan:budget:char, plan:budget:checks),
and every other stage is inside its own. Of the own checks, `make between` took 485 s and `make
libcheck` 214 s, whose second run of the divider's rise now walks as the table's runs do. `make
char` ends with its cost table, here from the run at 426e11b:

| Kind of job | Jobs | Core-seconds | Mean (s) | Jobs for twelve cells | Projected (core-s) |
|---|---|---|---|---|---|
| table point | 300 | 666.5 | 2.22 | 660 | 1,466.4 |
| CK table point | 120 | 709.6 | 5.91 | 180 | 1,064.3 |
| search run | 84 | 439.2 | 5.23 | 168 | 878.4 |
| limits and pins | 26 | 224.7 | 8.64 | 38 | 328.3 |
| rate and datasheet | 51 | 1,171.8 | 22.98 | 61 | 1,401.5 |
| sum | 581 | 3,211.7 | | 1,107 | 5,138.9 |

The twelve cells' job counts are written in char/cost.tcl: eleven drives with 30-point tables at
each corner (the XOR's two inputs counted once for each state of the other input), the CK tables
of the latch, the divider and the flip-flop, the setup and hold searches of the latch and the
flip-flop and the pulse searches of the divider and the flip-flop, and one datasheet job for each
cell and corner. At the mean costs of that run the twelve cells would need 5,139 core-seconds
against the 2,400 of the line, 43 minutes on two cores (4,560 core-seconds from the run at
61c37cb, with 25-point tables and the divider's table runs three CK edges long instead of five).
The CK table points cost the most among the tables: the divider's run toggles it once before
each measured rise, and the latch's waits sign-off's 2 ns between vectors. The datasheet jobs
cost the most for their number: cml_buf_4's took 38 s (tt) and 53 s (ss) of one core at
61c37cb, for its runs with a driver and loads of its own kind.

The benches' own wall times in the `taskset -c 0,1` run of 93d0682 (from each bench folder of its
`signoff run`, two benches at a time):

| Bench | tt | ss |
|---|---|---|
| div_sweep | 38 s | 81 s |
| div_edge, verify form | 25 s | 44 s |
| div_sens | 37 s | 79 s |
| div_ref | 4 s | 9 s |
| div_rate | 1 s | 1 s |

The reference schematic's fmax adds two jobs of 6 s (tt) and 15 s (ss) to `make char` on one
core. The synthesiser draws each divider placement with each latch mirrored or not, 16 placements
in all, and takes about 12 s for cml_div2_1. The two verdicts together take 48 s on six cores and
68 s on two, inside their 4 minutes.

## Studies

The decks in studies/ show the cases behind design rules and are not rows of the
specification. They run on the schematics through `signoff sim`, for example

    signoff sim studies/studies.toml joined_vb --schematic --corner tt --samples 30 --at vdd=3.15 --at temp=85

and their findings are in doc/design_review.rst.
