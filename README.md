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
| cml_buf_1 | buffer, one unit tail of 2.5 mA | A A_N Y Y_N VB | 20.16 x 41.58 |
| cml_bias_1 | tail bias, drives VB from a VBE reference | VB | 23.52 x 41.58 |

A port with the suffix _N is the complement of its partner and is always driven with it. VB is
the tail-bias rail, which runs along the bottom of every row. The other cells of the plan, the
characterised Liberty views and the demo block are on the pending list, signoff/pending.

## Building and testing

    make          # every cell's GDS and LEF, and its extracted netlist
    make test     # unit tests, then signoff run signoff/escml.toml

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
| stack_vce | largest VCE of any npn13G2, 10 GHz transient | at most 1.4 V | 1.283 V |
| stack_vbc | largest VBC of a conducting npn13G2 | at most 0.4 V | 0.303 V |
| bias_swing | swing of a unit tail biased by cml_bias_1 | 200 mV to 320 mV | 234.7 mV to 261.7 mV |
| swing_min | smallest output swing of every logic cell | at least 200 mV | 232.7 mV |

The per-emitter collector current of every npn13G2 in the stack bench is compared with the
PCell's rating at its VCE by `make emitter` (char/emitter_current.tcl), which `make test` runs
after sign-off. The highest is 1.715 mA in cml_bias_1's XQM (tt, 85 C, 3.15 V) against a
rating of 2.03 mA at its VCE of 1.03 V.

The swing follows VCC by about 69 mV/V (234.9 mV at 2.85 V and 255.6 mV at 3.15 V, tt and 85 C),
because the bias cell's reference current flows through XRF from VCC.

## Run times

Measured on the development machine (8 cores) on 2026-12-22, with both cells built and extracted:

| Step | Time |
|---|---|
| synthesiser, cml_buf_1 (one Magic run, device generation included) | 3.0 s |
| synthesiser, cml_bias_1 | 3.2 s |
| `signoff run signoff/escml.toml`, 8 cores | 8.0 s to 8.5 s |
| `signoff run signoff/escml.toml`, `taskset -c 0,1` | 20.2 s |
| `tclsh tests/all.tcl` | 20 s |

A clean clone runs .ci/run, package installation included, in 34 s to 36 s (two runs of
2026-12-22 on the same machine).

## Studies

The decks in studies/ show the cases behind design rules and are not rows of the
specification. They run on the schematics through `signoff sim`, for example

    signoff sim studies/studies.toml joined_vb --schematic --corner tt --samples 30 --at vdd=3.15 --at temp=85

and their findings are in doc/design_review.rst.
