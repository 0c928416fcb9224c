# escml

escml is a current-mode logic cell library for IHP SG13G2. Its cells switch npn13G2 HBTs with
rppd loads from VCC = 3.0 V (2.85 V to 3.15 V, 0 C to 85 C junction temperature), and every port
of a logic cell is a differential pair with a 250 mV swing just below VCC. Each layout is drawn
from the cell's schematic netlist by a Magic 8.3 Tcl synthesiser, which reads every width,
spacing, enclosure and current limit from the kit at run time. The cells share one row template
(doc/template.rst), so they abut and can be placed by OpenROAD like standard cells.

## Cells

| Cell | Function | Ports besides VCC and VEE | Size (um) |
|---|---|---|---|
| cml_buf_1 | buffer, one unit tail of 2.5 mA | A A_N Y Y_N VB | 19.20 x 41.58 |
| cml_latch_1 | D latch, transparent while CK is high | D D_N CK CK_N Q Q_N VB | 36.00 x 41.58 |
| cml_ef_1 | emitter-follower pair, level-0 in, level-1 out, for block outputs into 50 fF | A A_N Y Y_N VB | 19.20 x 41.58 |
| cml_bias_1 | tail bias, drives VB from a VBE reference | VB | 23.52 x 41.58 |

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

| Area (um2, `signoff run`) | escml | Plan |
|---|---|---|
| cml_latch_1 | 1,496.9 | two of them in the divider's goal of 3,900 |
| cml_ef_1 | 798.3 | no figure | The other cells of the plan, the
characterised Liberty views and the demo block are on the pending list, signoff/pending.

## Building and testing

    make          # every cell's GDS and LEF, and its extracted netlist
    make test     # unit tests, signoff run signoff/escml.toml, then the emitter and pull-down checks

`make` writes only under build/. The committed abstracts in lef/ are compared with the rebuilt
ones by sign-off. After a change to a cell, `make update` copies the new abstracts into lef/.

The synthesiser alone runs as

    ESCML_CELL=cml_buf_1 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc synth/synth.tcl

and writes build/gds/NAME.gds, build/lef/NAME.lef and a placement report build/synth/NAME.txt.
A netlist that cannot be read, an unknown device, an Nx outside 1 to 10, a resistor too narrow
for its current or a net that cannot be routed stops it with a message that names the line,
device or net, and removes that cell's outputs.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, abstracts, abutment, benches, and the comparison of committed views |
| Magic 8.3 | the synthesiser |
| KLayout 0.30 with the kit's PCells | device generation (synth/devices.py) |
| ngspice 45 | the benches, run by `signoff` |
| tclsh 8.6 and tcllib | rules stage, tests, per-device current check |
| pdftotext (poppler-utils) | reading the current limits from the SG13G2 Process Specification |
| IHP SG13G2 0.3.0 in $PDK_ROOT | rule deck, technology LEF, PCells, models |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints.

## Results

From the `signoff run signoff/escml.toml` of 2026-12-22 on the extracted layouts that `make`
builds from this version. Every row is simulated at both corners, tt and ss
(worst-case HBT, resistor and capacitor models), at 2.85 V and 3.15 V and at 0 C and 85 C.

| Row | Figure | Limit | Measured |
|---|---|---|---|
| stack_vce | largest VCE of any npn13G2, 10 GHz transient | at most 1.4 V | 1.271 V (cml_bias_1 XQF) |
| stack_vbc | largest VBC of a conducting npn13G2 | at most 0.4 V | 0.294 V (cml_latch_1 XQ1) |
| bias_swing | swing of a unit tail biased by cml_bias_1 | 200 mV to 320 mV | 234.7 mV to 261.7 mV |
| swing_min | smallest output swing of every logic cell | at least 200 mV | 226.1 mV (cml_ef_1 Y) |
| ef_swing | output swing of cml_ef_1 into 50 fF, 10 Gb/s | at least 200 mV | 237.4 mV (ss) |

The stack bench covers cml_buf_1, cml_bias_1, a clocked cml_latch_1, a second latch held at the
clock crossing (CK and CK_N both 125 mV below VCC) and cml_ef_1 into 50 fF. The crossing latch's
tail has VBC = 0.213 V at ss, 2.85 V and 0 C. At ss, 2.85 V and 85 C the swings are 232.5 mV
(cml_buf_1), 231.9 mV (cml_latch_1) and 226.1 mV (cml_ef_1). The bench ef gives a delay of
2.44 ps (tt) and 3.03 ps (ss) from cml_ef_1's input to its output into 50 fF, driven by
cml_buf_1.

`make followers` (char/pulldown.tcl) compares the follower pull-down currents of the stack bench
with a hand calculation from VBE and the rppd model at tt, 3.15 V and 85 C: 1.392 mA simulated
against 1.383 mA from the hand calculation for the latch's XR4A, and 1.392 mA against 1.383 mA for cml_ef_1's XR1
(tolerance 10 %).

The per-emitter collector current of every npn13G2 in the stack bench is compared with the
PCell's rating at its VCE by `make emitter` (char/emitter_current.tcl), which `make test` runs
after sign-off. The highest is 1.731 mA in cml_ef_1's XQ2 while it charges 50 fF (tt, 0 C,
3.15 V) against a rating of 2.00 mA at its VCE of 1.00 V, and the latch's clock followers peak
at 1.00 mA per emitter.

The swing follows VCC by about 69 mV/V (234.9 mV at 2.85 V and 255.6 mV at 3.15 V, tt and 85 C),
because the bias cell's reference current flows through XRF from VCC.

## Run times

Measured on the development machine (8 cores) on 2026-12-22, with the four cells built and
extracted. The synthesiser draws and routes four placements of each cell and keeps the
narrowest.

| Step | Time |
|---|---|
| synthesiser, cml_buf_1 (one Magic run, device generation included) | 4.3 s |
| synthesiser, cml_bias_1 | 3.7 s |
| synthesiser, cml_latch_1 | 5.2 s |
| synthesiser, cml_ef_1 | 4.0 s |
| `signoff run signoff/escml.toml`, 8 cores | 33.3 s |
| `signoff run signoff/escml.toml`, `taskset -c 0,1` | 57.4 s |
| `tclsh tests/all.tcl` | 69 s |

Of the 33.3 s on 8 cores, the abutment check of the four cells takes 32 s.

A clean clone runs .ci/run, package installation included, in 104 s and 141 s (two runs of
2026-12-22 on the same machine, with the four cells, the second with other work running): 9 s
to 12 s for the cells, 61 s to 84 s for the unit tests and 30 s to 40 s for `signoff run`.

## Studies

The decks in studies/ show the cases behind design rules and are not rows of the
specification. They run on the schematics through `signoff sim`, for example

    signoff sim studies/studies.toml joined_vb --schematic --corner tt --samples 30 --at vdd=3.15 --at temp=85

and their findings are in doc/design_review.rst.
