Row template
============

Every escml cell is 41.58 um tall, which is 99 Metal1 tracks of 0.42 um, and its width is a
multiple of the site width of 0.48 um, the Metal2 pitch. The site is ``escml_site``
(lef/escml_site.lef). The synthesiser checks both figures against the track pitches of the kit's
technology LEF when it starts, and it stops when they disagree.

All other dimensions below are computed by the synthesiser from the kit's rule values and the
template's electrical figures. The values quoted are those of the build of cml_buf_1 written to
build/synth/cml_buf_1.txt by ``make cells``.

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

The devices of a band are placed in netlist order. The two halves of a pair are placed side by
side in the same orientation, so both halves of a differential net get the same wiring, shifted.
The npn13G2 is never turned or mirrored.

The role of a device follows from the netlist. A resistor from VCC to a transistor's collector
is a load. A transistor with its collector on VCC, or a load, is in the top band. A transistor
whose collector is on a load is in the upper band, and one whose collector is on an emitter of
the upper band is in the lower band. Everything else is in the source band.

Rails
-----

The rails are on Metal1 and Metal3 with equal widths. Their current divides as the inverse of
the two layers' sheet resistances (0.135 and 0.103 ohm per square in the technology LEF), so
Metal1 carries 43 % and Metal3 57 % of it. The rail is rated by the layer that reaches its
current density first, which is Metal1 at 2.31 mA per um of rail width. The template's rail
current is 3.0 mA, so the rail is 4 Metal1 tracks (1.68 um) wide. A block must place its straps so
that no rail carries more than 3.0 mA between two straps.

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
measured from the PCells' own shapes.

Wires and currents
------------------

Every wire and via array that carries DC current is sized for the worst case at 85 C and
3.15 V, from the kit's current densities: Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, Via1 and
Via2 0.4 mA per cut, Cont 0.3 mA per cut (SG13G2 Process Specification, Maximum Current
Densities). The synthesiser bounds the currents from the netlist alone.

- A collector or emitter of an npn13G2 carries Nx times 1.8 mA per emitter. The stack bench's
  largest per-emitter current on the extracted layouts is 1.72 mA, in the bias cell's XQM at the
  typical corner, 3.15 V and 85 C (``make test``), and ``make emitter`` fails when a device of
  the stack bench carries more than this figure or more than its PCell's rating.
- A resistor carries the smaller of two bounds: the sum of the collector and emitter currents on
  its nets, and Ohm's law over the chain of resistors that it is part of, with the least sheet
  resistance of rppd (235 ohm per square), the chain's ends at 3.15 V (VCC or a signal) or 1.4 V
  (VB) and VEE at 0 V.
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
shortest columns that keep Mn_e from every other net and leave no notch in their own net. Where
a placement leaves no track for a net, the synthesiser tries the next placement in a fixed order
(centred on neighbours, packed to the left, spread over the width) and stops when none routes.

Pins
----

Signal pins are the Metal3 tracks of the ports, so a Metal4 via can land on them. VCC and VEE are
pins on both rail layers, and VB is a pin on the bias track. Metal4 and above are free for the
block.
