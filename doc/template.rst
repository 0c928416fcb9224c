Row template
============

Every escml cell is 41.58 um tall, which is 99 Metal1 tracks of 0.42 um, and its width is a
multiple of the site width of 0.48 um, the Metal2 pitch. The site is ``escml_site``
(lef/escml_site.lef). The synthesiser checks both figures against the track pitches of the kit's
technology LEF when it starts, and it stops when they disagree.

All other dimensions below are computed by the synthesiser from the kit's rule values and the
template's electrical figures. The values quoted are those of the build of cml_buf_1 written to
build/synth/cml_buf_1.txt by ``make cells``.

============ =============== ========= ================ ==========
Cell         Width (um)      Devices   Placement        Area (um2)
============ =============== ========= ================ ==========
cml_buf_1    19.20           7         packed           798.3
cml_bias_1   23.52           7         spread           978.0
cml_latch_1  36.00           14        channel          1496.9
cml_ef_1     19.20           4         packed           798.3
cml_buf_2    36.00           14        channel          1496.9
cml_buf_4    72.00           28        spread           2993.8
cml_fill_1   0.48            0         filler           20.0
cml_fill_2   0.96            0         filler           39.9
cml_fill_4   1.92            0         filler           79.8
============ =============== ========= ================ ==========

The widths are those of ``make cells`` on this version, and the areas are the area figures of
``signoff run``. The divider is two latches, about 2,990 um2 against its goal of 3,900 um2.

Bands
-----

The cell is drawn from the bottom up in the following bands.

============== ====================== ===================================================
Band           y (um)                 Contents
============== ====================== ===================================================
VEE rail       0 to 1.68              Metal1 and Metal3 rail, shared with the row below
bias track     1.92 to 2.77           VB on Metal3, the whole width of the cell
source band    0.825 to 10.38         tail and bias sources, emitter resistors, other
                                      resistors, transistors with no other role
lower band     10.38 to 19.93         lower-level pairs, series diodes
upper band     19.93 to 29.49         upper-level pairs
top band       29.49 to 39.04         load resistors and transistors with the collector on VCC
VCC rail       39.90 to 41.58         Metal1 and Metal3 rail, shared with the row above
============== ====================== ===================================================

The devices of a band are centred in its height, so a device overlaps the bias track or the
channel between bands only with its own outer rings. Metal3 tracks may run over any device,
because the devices use only Metal1 and Metal2.

The devices of a band are placed in netlist order, so the order of the schematic is part of the
design. The two halves of a pair are placed side by side in the same orientation, so both halves
of a differential net get the same wiring, shifted. The npn13G2 is never turned or mirrored.

The role of a device follows from the netlist. A resistor from VCC to a transistor's collector
is a load. A transistor with its collector on VCC, or a load, is in the top band. A transistor
whose collector is on a load is in the upper band, and one whose collector is on an emitter of
the upper band is in the lower band. Everything else is in the source band.

Within its band each device also has a kind, which tests/cases/roles.txt lists for every cell.

========== ============================================================================
Kind       Device
========== ============================================================================
load       a resistor in the top band
diode      a transistor with its base on its collector
source     a transistor with its base on VB
pair       a transistor of the upper or lower band that shares its emitter with another
follower   any other transistor with its collector on VCC or its emitter on VB
emitter    a resistor from a source's emitter to VEE
pull-down  a resistor from a follower's emitter to VEE
other      anything else (the bias cell's reference XQM and its divider XRA, XRB)
========== ============================================================================

A lower pair switches at level 1, so the base of every lower pair device must be the emitter of
a follower. A schematic in which a level-0 net drives a lower pair stops the synthesiser with
that net's name.

Placement
---------

Four placements are drawn and routed, and the narrowest that routes is kept (the first of equal
widths, in the order below).

- centred: the widest band is placed first, left to right, and the other bands follow outward
  from it. Each device is centred on the devices that it shares a net with, where there is
  room. A pair's common emitter is not counted, so the two halves do not pull together.
- packed: every band is packed to the left.
- spread: the devices of each band are spread evenly over the width.
- channel: for two-level cells. The upper band is packed first. Each lower device is placed
  under the first upper device that it shares a net with, so the space between two upper devices
  is also free in the lower band. A follower in the top band is placed so that its emitter lies
  over the middle of the nearest such channel, between one device's metal and the next device's
  base landing, and its column passes down through both bands to the source band. A band that
  would end beyond the bands placed before it is pushed back to the left, in order.

Two resistors of one variant that follow each other in a band share one slot of its width when
each fits in half the band's height. The first lies a quarter of the band height below the
band's centre line and the second a quarter above, moved right by its head strap and the largest
of M1_e, Mn_e and pSD_b, so that every head's column passes the other resistor's heads. The
follower pull-downs of cml_latch_1 and cml_ef_1 are drawn this way.

The latch's followers XQ4A and XQ4B are therefore drawn over the channels between XQ1 and XQ2
and between XQH1 and XQH2. Its schematic lists each follower ahead of the load that lies to its
right and the two pull-downs next to each other, and it gives XR4B with VEE first, so that its
CKL_N head lies at the slot's right end, clear of XQ3A.

Rails
-----

The rails are on Metal1 and Metal3 with equal widths. Their current divides as the inverse of
the two layers' sheet resistances (0.135 and 0.103 ohm per square in the technology LEF), so
Metal1 carries 43 % and Metal3 57 % of it. The rail is rated by the layer that reaches its
current density first, which is Metal1 at 2.31 mA per um of rail width. The template's rail
current is 3.0 mA, so the rail is 4 Metal1 tracks (1.68 um) wide. A block must join the rail to
its supply grid so that no span of it carries more than 3.0 mA between two joins (demo block
document, Supplies).

Each supply connection of a device lands in the rail with a stack of Via1 and Via2. The Metal2 of
a landing stays 0.12 um (half of Mn_e) inside the cell's top and bottom edges, so two rows that
share a rail are clean.

Bias track
----------

The bias track VB is sized for the bias follower's current of 1.7 mA and is 0.85 um wide. It
runs the whole width of every cell, so that VB joins across abutted cells like a rail.

Every VB net must have exactly one driver, a cml_bias_1 or a cml_mirror_1. The bias follower can
only source, so when a second driver holds VB a little higher the first follower is cut off and
its collector rises until its VCE passes 1.4 V (1.61 V at 3.15 V and 85 C, in the study
joined_vb of three joined bias cells with 30 mismatch samples). A block therefore joins the bias
track along each row, with one bias cell in the row, and never joins two rows' tracks. A
cml_mirror_1 drives a row that has no bias cell.

Substrate ring
--------------

A p+ ring of Activ and pSD with a row of contacts and Metal1 runs round the cell on VEE. Its
bottom side lies under the VEE rail, and its top side lies below the VCC rail, 0.22 um (M1_e)
clear of its Metal1. The ring is 0.30 um wide (one contact with the Activ enclosure Cnt_c on
both sides) and is 0.185 um inside the cell's edge, which is half the pSD space pSD_b plus the
pSD enclosure pSD_c1. Two abutted cells therefore have two rings with 0.31 um of pSD space
between them. This replaces the plan's half-width ring that abutted cells share: a lone cell and
every abutment are then clean, with no shape outside the cell's boundary. A ring that is not
contacted along all four sides fails the kit's rule LU.d1 (a substrate tie may extend at most
6 um beyond a contact), so every side carries contacts.

Devices keep 0.34 um (pSD_b plus pSD_c1) from the ring, so the device area starts 0.825 um from
the left, right and bottom edges and ends at y = 39.04 um.

Devices
-------

Devices are the kit's PCells from the KLayout library SG13_dev, copied into static cells of the
variant's own name (npn13G2_nx2, rppd_l0p89_w3) by synth/devices.py. Resistors are turned by
90 degrees, so that both heads can leave upward or downward. The PCell's own substrate ring of
an npn13G2 is not contacted. Devices in one band are spaced by the kit's Activ and NBL spacings
measured from the PCells' own shapes. Their p+ implants (pSD, which covers the whole npn13G2
PCell) either touch or keep pSD_b (0.31 um) apart, since a narrower gap is a notch that the kit's
pSD.b refuses. The spread placement of cml_buf_4 first left its upper pairs 0.205 um apart, and a
placement with such a gap is now moved on or refused. Magic fills each Via1 or Via2 area with its
own array of cuts, so two areas of one net in line and less than a cut space apart would give
cuts too close together. The facing loads of cml_buf_2 left two Via2 areas 0.045 um apart, cuts
0.115 um apart against V2.b's 0.22 um, and areas in line no more than two enclosures apart are
now drawn as one.

Wires and currents
------------------

Every wire and via array that carries DC current is sized for the worst case at 85 C and
3.15 V, from the kit's current densities: Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, Via1 and
Via2 0.4 mA per cut, Cont 0.3 mA per cut (SG13G2 Process Specification, Maximum Current
Densities). The synthesiser bounds the currents from the netlist alone.

- A collector or emitter of an npn13G2 carries Nx times 1.8 mA per emitter. The stack bench's
  largest per-emitter current on the extracted layouts is 1.73 mA, in cml_ef_1's XQ2 while it
  charges 50 fF at the typical corner, 3.15 V and 0 C (``make test``), and ``make emitter``
  fails when a device of the stack bench carries more than this figure or more than its PCell's
  rating. A follower's peak includes the current that charges its load, so followers are sized
  by that peak and not by their DC current.
- A resistor carries the smaller of two bounds. The first is the largest current that the other
  devices can feed through it: a maximum flow from VCC to VEE in which each transistor passes
  its collector bound from collector to emitter and each resistor its Ohm bound either way.
  Signal ports carry base current only, unless only resistors touch them (a termination input).
  A latch load therefore carries the one tail's 3.6 mA, though two pairs hang from it. The
  second is Ohm's law over the chain of resistors that it is part of, with the least sheet
  resistance of rppd (235 ohm per square), the chain's ends at 3.15 V (VCC or a signal) or 1.4 V
  (VB) and VEE at 0 V.
- Resistors in parallel (between the same two nets) carry the current through them together,
  the smaller of the sum of their Ohm bounds and the maximum flow through them all, and each
  takes its share by conductance. The two loads on Y of cml_buf_2 carry 3.6 mA each of the
  7.2 mA that its two collectors on Y draw, which w = 3 um holds at IMRPPD. A resistor too narrow
  for its share stops the synthesiser with its name, its share and the resistors that it shares
  with.
- A net carries at most half the sum of its terminals' currents, and at least the largest of
  them.

Each collector is strapped along its whole length with Metal1, two rows of Via1 and Metal2, and
each resistor head with Metal1, Via1 and Metal2 on its outer side. An rppd must carry its current
at 1.2 mA per um of width (IMRPPD), and its head contacts at JMAXCNT, where a contact bar counts
as its area over that of one contact. A resistor that is too narrow stops the synthesiser with
its name.

Routing
-------

Each terminal leaves its device on a vertical Metal2 column and each net has one horizontal
Metal3 track. VCC and VEE use their rails and VB its bias track. The other tracks are chosen
between the bias track and the VCC rail, at a quarter of the Metal3 pitch apart, to give the
shortest columns that keep Mn_e from every other net and leave no notch in their own net (the
lowest track of equal length). Nets are routed in name order. A net that finds no track is
routed first on the next attempt, and the placement fails when a net fails a second time. The
synthesiser stops when no placement routes.

A track is drawn as wide as each stretch between two neighbouring terminals needs. The current
of a stretch is at most the smaller of the sums of the terminal currents on either side of it,
at 2 mA per um of Metal3. On a net whose resistors are all of one parallel group and whose other
terminals that carry current are collectors, the resistors give the collectors' current by
conductance, so a stretch carries at most max(S_L (1 - g_L), S_R g_L), where S_L and S_R are the
collector bounds on its two sides and g_L the share of the group on its left. On Y of cml_buf_4
that is 3.6 mA (1.8 um of Metal3) where the plain bound gives 14.4 mA, and each column has a pad of the widest stretch beside it under its
Via2. The space searched for a track is that of its widest stretch along its whole length. A
port's track is as long as pin access needs and no longer: it spans its terminals, and a port
whose terminals lie closer together than the pin length is drawn to that length, 0.78 um, so
that two Metal4 tracks (0.48 um apart) cross it, each with room for its via's landing (0.20 um
and 0.05 um of enclosure at each end). The ports of the first drawing ran the whole width of
the cell, so that a block could reach them anywhere; that doubled the length of the divider's
collector tracks and made every input pin a wire as long as the cell (3.9 fF on cml_buf_1's A,
0.8 fF now).

Shields
-------

The two wires of a differential pair (a net and its complement NET_N, ports and inner nets
alike) swing in antiphase, so the capacitance between them is charged by twice the swing. The
synthesiser therefore never draws them as neighbours along a run. When a net's complement has a
track already, a candidate track that overlaps it along the cell is taken only where a shield
fits between the two: a Metal3 track of VCC or VEE, of the least width with a via landing
(0.30 um), over the whole overlap, two Metal3 spaces (0.42 um) from each of them. The shield
is joined to its supply by a Metal2 column of the least width, up to the first VCC Metal2 that
spans it or to the VCC rail, or down to VEE likewise, whichever column is shorter and clear of
every other net. A tail or any other signal net is no shield, because it moves with the clock.
Where the two wires must cross, one is a Metal2 column and the other a Metal3 track. The jog
slots of a junction (below) take the true wires first and then the complements, so the jogs of
a pair are never in neighbouring slots.

A shield only turns the coupling into capacitance to a supply, so the divider's collector runs
also had to get shorter. The trade-off, measured on cml_div2_1 at tt with its stated load (probe
of 2026-12-23: each drawing synthesised and extracted by ``signoff extract``, its fmax bisected
from 50 GHz to 82 GHz in 7 steps of 0.25 GHz with the rate finder's drive and criterion, on a
load divider of the same drawing; the antiphase weighted capacitance Cg + 2 Cc of its four
collector nets from ``tclsh char/coupling.tcl budget``):

=================================================== ========== ===========================
Drawing                                             fmax (GHz) Cg + 2 Cc (fF), Q Q_N qs qs_n
=================================================== ========== ===========================
first: ports across the cell, pairs side by side    55.75      34.6 33.2 28.4 31.3
ports as long as pin access, master mirrored        65.25      19.8 22.4 22.7 22.2
and shields at one Metal3 space                     67.00      17.2 23.5 19.7 21.8
and shields at two Metal3 spaces (as built)         69.00      15.6 20.1 17.8 18.6
and shields at three Metal3 spaces                  68.50      16.4 20.3 19.4 17.7
shields at two spaces, master not mirrored          67.00      15.7 18.7 19.9 23.8
=================================================== ========== ===========================

At one space the shield takes nearly all the capacitance that the coupling had (Q_N 23.5 fF
against 22.4 fF unshielded), at two spaces Q_N falls to 20.1 fF, and at three the tracks move
further from their columns with no gain in fmax, so the template keeps two. The budget of the
shared review (about half of the first drawing's 34.6 fF on Q, 17.3 fF, for a ratio of 0.8 to the
reference) is met on Q (15.6 fF), nearly met on qs and qs_n (17.8 fF and 18.6 fF) and missed by
2.8 fF on Q_N, whose master track runs from the mirrored master's far hold pair to the junction.
The bench div_ref judges the result (README, The divider).

The coupling that is left between the two wires of a pair comes from the columns and device
terminals that lie side by side where they leave a pair. ``make coupling`` lists every pair of
every built cell from its extracted netlist (``tclsh char/coupling.tcl``) and fails when one
couples more than the limit below. After this drawing the largest among the unit cells is
1.52 fF, between Q and Q_N of cml_div2_1; the first drawing had 9.96 fF between CK and CK_N.

:pair coupling limit: 2.0 fF

In the buffer drives the Y and Y_N tracks run across every slice, a shield apart, and the 1.8 um
columns of each net from its loads and collectors cross the other net's track. With every other
slice listed in the opposite order, so that neighbouring slices face each other with the same
output, cml_buf_2's pair couples 1.98 fF (2.39 fF in slice order) and cml_buf_4's 5.18 fF
(5.98 fF), ``make coupling`` of 2026-12-24. cml_buf_1 alone couples 0.89 fF, so four slices drawn
as it is stay above the limit whatever the tracks, and cml_buf_4 does not meet it.
Each such cell has a row plan:coupling:CELL in signoff/pending, ``make coupling`` lists its pair
as open instead of failing, and it fails when a pending row's cell has no pair above the limit,
so that the row is removed once the cell is redrawn.

Cells drawn from instances
--------------------------

A cell drawn from instances of other cells (cml_div2_1 from two cml_latch_1) places each
instance as that cell alone would be placed, from left to right, and routes its nets in that
cell's order. An instance may be drawn mirrored left to right as a whole: its devices land where
their mirror images would, each keeping its own orientation, and each follower then moves to the
middle of the channel nearest its image, because the base landings of the upper devices are on
their left. Every placement is tried with every instance mirrored or not, and of the narrowest
that route the one whose tracks between instances are shortest is kept. In cml_div2_1 the master
XM is mirrored, which brings its data pair, driven by the slave's collectors, next to the
junction: the tracks of the six nets between the latches come to 251.6 um, against 277.2 um
unmirrored.

Between two instances a junction has one jog slot (the least Metal2 width and its space,
0.51 um) for each net that joins them and one more, rounded up to whole sites. Such a net has a
track in each instance: the left one runs to its own slot, a Metal2 jog there goes to the height
of the right track, and a Metal1 strap at that height goes on to the last slot, where the right
track begins on a Metal2 pad with Via1 and Via2. So the two instances' tracks never meet in the
junction, whatever heights each gives its nets. Shield columns keep out of the junctions.

Each supply landing (a column into the VCC or VEE rail with its Via1 and Via2) may carry at
most one unit current, two emitters at 1.8 mA (3.6 mA), so that a block can bound the current
of a rail span from the cells' landings. A cell of N units repeats its unit loads and sources,
as cml_buf_2 and cml_buf_4 repeat the slice of cml_buf_1, and its landings that conduct together
(the loads of one output, the emitter resistors of its tails) lie at least 5.23 um apart
(cml_buf_2's Y loads, where its slices face each other), so that no rail span of a block (at
most 4.99 um between via stacks) holds two of them. ``make block`` checks it at every offset.
A landing above that stops the synthesiser with its name. The report build/synth/NAME.txt lists
every landing with its x range and the device terminal that it serves, and char/landings.tcl
gives each one its current.

Pins
----

Signal pins are the Metal3 tracks of the ports, so a Metal4 via can land on them. VCC and VEE are
pins on both rail layers, and VB is a pin on the bias track. Metal4 and above are free for the
block. The abstract lists the drawn Metal3 as obstructions but obstructs Metal1 (between the
rails) and Metal2 over the whole cell, because with the drawn Metal1 and Metal2 the pin access of
OpenROAD's detailed router took about ten times longer (49 s against 5 s for a block of
cml_buf_1 and cml_bias_1 alone). No block route can use those layers over a cell in any case.
A router spaces an obstruction as a wire of the least width unless the abstract states a width,
so the Metal3 obstructions state the width of the widest of them (DESIGNRULEWIDTH). Without it
the detailed router left a wire 0.21 um from a 1.8 um Metal3 track of cml_div2_1, where the
kit's M3.e asks for 0.24 um (``signoff run --only routed`` of 2026-12-24).

Every row cell has the port VB and draws the bias track, so that VB stays one net along a row.
cml_ef_1 uses no tail, and its VB port is the track alone with no device on it.

In Liberty, VB is a pg_pin of every cell with pg_type internal_power and the voltage_name VB,
whose voltage_map is the corner's VB from the characteriser. As a signal pin it would make
every bias cell the driver of a signal net that reaches every tail of its row, for OpenSTA to
time and OpenROAD's repair and routing steps to treat as logic. As a pg_pin it is a supply of
the cell. OpenROAD, reading the library's LEF and Liberty with cml_demo, reports each VB net with
no driver and no load and times nothing on it, and the block flow keeps it off the router as a
special net. OpenSTA and Yosys read a VB of pg_type internal_power, nwell, pwell,
primary_power, backup_power or internal_ground alike without a warning. internal_power is taken
because VB is neither the cell's primary supply nor a well or body tie. The Verilog models keep VB
as an input port, so a block netlist connects it like any other port.

Fillers
-------

cml_fill_1, cml_fill_2 and cml_fill_4 have no device. Their schematics have only VB, VCC and VEE,
and the synthesiser takes a device-less cell's width in sites from the last number of its name.
Each carries both rails, joined in its middle by a column one Via1 wide (0.20 um of Metal2, so
that two one-site fillers keep the Metal2 space), and the bias track. The substrate ring is
closed when its sides leave a hole of at least 0.31 um (max of Act_b and pSD_b), as in
cml_fill_4. In cml_fill_2 the sides would meet, so it has one p+ strip with a column of contacts,
and in cml_fill_1 a strip would be narrower than the ring's 0.30 um, so it has none, and its
neighbours' rings close on either side. A block fills every gap in a row with them after detailed
placement, so that the bias track and rails run unbroken from one end of the row to the other.
