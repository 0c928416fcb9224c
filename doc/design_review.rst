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
     - Rows bias_swing (234.7 mV at least) and swing_min at 2.85 V and 3.15 V, 0 C and 85 C,
       on the extracted cells (``make test``).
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
