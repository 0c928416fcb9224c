Design review
=============

The plan was read by three reviewers and later by a second review that found five more cases.
This table keeps, for each finding, the case in short, what was done and the test or run that
covers it. A finding whose part is not built yet names its row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One-level cells, the bias cell and the AND gate's B_N side put more than the 1.4 V BVceo
       minimum across a transistor.
     - serious
     - A diode-connected npn13G2 in series with the buffer's tail (cml_buf_1 XQD). A diode in
       each collector path of the bias cell (XQC above the follower, XQD above the reference).
       The AND gate is not built.
     - Rows stack_vce and stack_vbc on cml_buf_1 and cml_bias_1 at 2.85 V and 3.15 V, 0 C and
       85 C, both corners: 1.283 V and 0.303 V (``make test``). The AND gate is
       plan:cell:cml_and2_1.
   * - 2
     - Nx = 1 at 2.5 mA is above the PCell's rating at the switches' VCE and past the model's
       knee current.
     - serious
     - Every 2.5 mA device is an npn13G2 with Nx = 2.
     - ``make emitter`` compares the peak per-emitter current of every npn13G2 of the stack
       bench with the PCell's rating at its VCE, and tests/test_emitter_current.tcl checks the
       rating against a hand calculation (Nx = 2, 0.65 V, 1.65 mA per emitter).
   * - 3
     - At the low supply, 0 C and a clock crossing the tail source reaches VBC = 0.5 V.
     - serious
     - VCC is 3.0 V with 5 % tolerance and VRE = 0.25 V.
     - Row stack_vbc at 2.85 V and 0 C on both corners for the buffer's input crossing. The
       clock crossing of the latch and the divider is covered when they are built
       (plan:cell:cml_latch_1, plan:cell:cml_div2_1).
   * - 4
     - The characteriser wrote committed files, so the rate bench and the rebuilt check compared
       a build with itself.
     - serious
     - Generators write only under build/. The committed abstracts in lef/ are compared with the
       rebuilt ones by a [[rebuilt]] entry and are refreshed only by ``make update``.
     - The rebuilt check of ``signoff run``. The rate bench, its floor row and the half-follower
       fault are escml:spec:div_rate, escml:spec:div_rate_floor and
       plan:fault:half_follower_current.
   * - 5
     - CI's budget assumed 8 cores, and characterisation alone would take 40 minutes on 2.
     - serious
     - The budget is kept in core-minutes, and CI prints each stage's time.
     - .ci/run and the run times in the README, with ``signoff run`` timed on 2 cores.
   * - 6
     - The technology LEF has no current limit for contacts, rppd or rsil.
     - serious
     - The rules stage reads JMAXCNT, IMRPPD and the Rsil note from the SG13G2 Process
       Specification with pdftotext, and the synthesiser checks each resistor's width and head
       contacts.
     - tests/test_rules.tcl (values, missing and garbled inputs) and tests/test_synth.tcl (a load
       just too narrow stops, one just wide enough passes).
   * - 7
     - The PCell's own collector Metal1 is too narrow for 1.25 mA to 2.5 mA, and a rail on two
       layers is not rated by the sum of their densities.
     - moderate
     - Each collector and resistor head is strapped along its length with Metal1, two rows of
       Via1 and Metal2, and every column and track is sized for its current. The rail is rated
       by the weaker layer's share (doc/template.rst).
     - The synthesiser stops when a strap or junction holds too few cuts. No test drives that
       stop yet, because no cell of the library comes near it.
   * - 8
     - The bias cell set the swing from VCC less two VBE, so the swing followed the supply.
     - moderate
     - cml_bias_1 makes VB = VBE (1 + RA/RB), so the tail's emitter drop is a VBE times a ratio
       of rppd resistors.
     - Rows bias_swing (234.7 mV at least) and swing_min (232.7 mV at least) at 2.85 V and
       3.15 V, 0 C and 85 C, on the extracted cells (``make test``). The swing still rises by
       about 20 mV from 2.85 V to 3.15 V at every corner (swing bench, both corners), because
       XQM's collector current comes through XRF from VCC and its VBE rises with it. The rows
       are met, and a reference current that does not follow VCC is left for a later revision
       of the bias cell.
   * - 9
     - The level-1 outputs of cml_ef_1 fit no input of the library.
     - moderate
     - cml_ef_1 drives only block outputs and loads outside the library.
     - plan:cell:cml_ef_1 and escml:spec:ef_swing.
   * - 10
     - The divider's power was compared with the paper's figure at other currents.
     - moderate
     - The divider study compares at equal currents.
     - plan:cell:cml_div2_1 and plan:spec:div_pdp_paper.
   * - 11
     - Under avalanche a tail's base current reverses, and a follower that only sources loses VB.
     - moderate
     - The bias cell's divider RA plus RB always draws current from VB, so the follower keeps
       sourcing.
     - Row bias_swing at 3.15 V and 85 C, with two buffer tails on VB. The stack bench prints
       the follower's collector current (emitter_ic_bias_qf, 0.66 mA at the typical corner,
       3.15 V and 85 C), its peak only. A bench with a full row of tails is not written yet.

Second review
-------------

The second review's cases were read against the built cells, and the shortest simulation was run
where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - Status
     - Finding and rule
   * - 1
     - Several bias cells and the mirror drive one joined VB net and fight each other.
     - not built yet
     - Three cml_bias_1 on one VB net with six buffer tails (schematic, tt, 30 mismatch samples
       of ``signoff sim`` at 2.85 V and 3.15 V, 0 C and 85 C): in 19 to 24 of 30 samples one
       cell's follower is cut off, and then its collector rises until the follower's VCE reaches
       1.61 V at 3.15 V and 85 C. A source that holds VB 10 % high through 50 ohm saturates the
       reference XQM (VBC 0.58 V to 0.66 V) and lifts the swing above 320 mV. The rule, in the
       template document (Bias track): every VB net has exactly one driver. The row's bias track
       joins the cells of one row, the rows' tracks are not joined, and cml_mirror_1 drives a
       row with no bias cell. The block's check of it is plan:case:one_vb_driver.
   * - 2
     - The divider's committed rate has no stated output load, yet Q and Q_N are loop nodes.
     - not built yet
     - Every divider bench and the committed rate use one stated load on Q and Q_N: the clock
       input of a second cml_div2_1 plus the largest routed capacitance of a Q to CK net in
       cml_demo. The datasheet states it, and Liberty gives it as max_capacitance on Q and Q_N.
       plan:case:divider_load.
   * - 3
     - No limit on the divider's clock edge, though slow edges make it self-oscillate.
     - not built yet
     - A bench lengthens the 20 % to 80 % clock edge until the divider stops dividing at 0.5 GHz
       and above, in each corner. Liberty gives that edge less a stated margin as
       max_transition on CK and CK_N, and the block build fails on a slower clock net.
       plan:case:divider_clock_edge.
   * - 4
     - The 10 ps clock trapezoid cannot exist above 30 GHz, where the rate rows are judged.
     - not built yet
     - A 10 ps 20 % to 80 % edge lasts 16.7 ps in full, so above 30 GHz the trapezoid has no
       flat top. div_sweep and div_rate use the trapezoid up to 20 GHz and antiphase sines of
       250 mV peak to peak on each wire above it. A sine's 20 % to 80 % time at 20 GHz is
       10.2 ps, so the two drives meet there. plan:case:divider_sine_drive.
   * - 5
     - Block wires that carry milliamps of DC are routed as ordinary signals.
     - not built yet
     - Each cell rail is rated at 3.0 mA (template document, Rails). The block script sums the
       supply current at 3.15 V and 85 C of the cells on the rows that share each rail and fails
       when a rail span between two straps, or between a strap and the row's end, carries more
       than 3.0 mA. Termination inputs (5 mA) and IREF get non-default widths and via counts
       from 2 mA/um and 0.4 mA per via, at least 2.5 um and 13 vias for a termination input.
       plan:case:block_dc_wires.
