Design review
=============

The architecture was reviewed before circuit work by reviewers who had only the specification
and the architecture, and again later from the same two documents. Each finding below was worked
by hand from the architecture and its budgets. The architecture was corrected for every finding of
the first review, and the design answers each finding of the second. The last column names the bench, row or test
that covers the finding, and says plainly where that part is not built yet. Every such part also
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Z- copies every current that OUT draws onto CF, so the OUT load adds to the MIM capacitor.
       With 10 pF of MIM, 0.4 pF at CF and the 2 pF next-stage load, f_c is 1.28 MHz at tt and
       1.05 MHz at ss_cold.
     - blocker
     - C_eff counts the OUT node and its load. The MIM array is sized from the response of the
       whole channel with the 2 pF load in place (second review, case 2), and the 2 pF load is
       stated as a condition of every bandwidth figure.
     - ``ac`` bench with 2 pF on OUT at every corner (row ``bandwidth``). The run at 0, 2 and
       4 pF against the model's cutoff is not built yet (pending ``model``).
   * - 2
     - res_high_po has a positive temperature coefficient, so the crossings that the locked
       corners leave out (res high at 105 C, res low at -20 C) reach the bandwidth limits.
     - major
     - The capacitance that does not follow the MIM corner narrows the spread. The crossings are
       run outside CI and a miss is mended or listed.
     - ``make crossings`` runs the channel's benches outside CI at the four crossings (ss at
       105 C with res and cap high, ff at -20 C with res and cap low, each at 1.62 and 1.98 V)
       and three more (``runs/crossings.toml``). The four give 1.261 to 1.794 MHz. The crossings
       of passives against transistors give 1.192 and 2.16 MHz, and the second misses the
       window; the filter margin is 59.2 degrees at ff, 105 C, 1.62 V. Both stand in the
       pending list under ``crossings``. ``make crossings`` now also runs the shortest bench of
       each block there and writes ``runs/crossings.md``, where ``signoff sim`` judges every row
       at each crossing.
   * - 3
     - With the pair bodies at VSS the slope factor of the Y1/Y2 pair moves with common mode and
       alpha rises 1.4 to 1.9% from 0.8 to 1.1 V.
     - major
     - Each sense pair has its body tied to its common source (isolated p-well), and the Y1/Y2
       tail is a long, cascoded device.
     - ``gain`` bench at 0.8 and 1.1 V (rows ``gain`` and ``gain_mismatch``). The block bench of
       alpha at 0.8, 0.95 and 1.1 V comes with the model (pending ``model``).
   * - 4
     - At DC the integrator forces the filter's Z- current to zero, so the Z- copy mismatch
       I_os refers to the input as R_G I_os, not as a voltage offset over 8.
     - major
     - The budget carries R_G sigma(I_os) at 0.12 mV (I_os at most 100 nA sigma).
     - ``offset`` bench with mismatch at both common modes (rows ``offset``, ``cmrr``). Printing
       the Z- current at zero input beside the offset needs the model's block bench (pending
       ``model``).
   * - 5
     - The output-stage transconductance sets both R_X and the Z+ copy error, so their product
       fixes the copy term at sigma(dV_T) / (sqrt(2) A1) whatever the quiescent current.
     - major
     - The sense input stage has at least 60 dB of gain.
     - ``offset`` and ``gain`` benches, and the ``sense_dc`` block bench, which prints R_X at
       the XS port: 2.5 to 5.1 Ohm over the corners, above the budget's 3 Ohm, with the gain rows
       met because the Z+ copy is drawn 0.65% wide. The block bench of R_X at 0, 3 and 27 uA
       for the model comes with it (pending ``model``).
   * - 6
     - With zero bias current R still ties OUT to REF, so a channel that never starts reads
       0.800 V at zero input and a start-up bench at zero input passes it.
     - major
     - The ramps run with 30 mV at the input. A settled OUT outside the gain and offset limits
       of 0.8 V + 8 V_S, or one still moving at the end, reads as the whole record after the
       ramp, which fails the row. The bias alone is held to 5% of its end value and of its
       operating point, and its start-up branch to 1% of the bias.
     - ``startup`` bench (row ``startup``), the bias block bench (rows ``bias_startup`` and
       ``bias_startup_branch``), the unit tests of both measurements, and the fault
       ``startup_injector_open`` that signoff plants, which leaves the injector open and fails
       ``startup`` at ss_cold.
   * - 7
     - Broken at OUTFB, the filter loop keeps its capacitor path closed, so the return ratio
       crosses 0 dB twice and a reading at the first crossing passes a follower with 3 degrees.
     - major
     - The margin is read at the highest falling 0 dB crossing, with the gain margin beside it.
     - ``loop_filter`` (row ``pm_filter``) and the unit tests of the margin measurement, with
       two crossings in both orders.
   * - 8
     - Two pairs of 950 um2 a device give 0.35 mV sigma alone, above the 1.0 mV stretch goal.
     - minor
     - None in the first cut. Pairs of about 2000 um2 a device would reach it.
     - Row ``offset_stretch``, printed by every run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain row runs without mismatch, and the Z+ copy and tail mismatch give a gain spread
       near 1.6% at 3 sigma on top of the 1.45% already budgeted.
     - major
     - A project row holds the gain with fixed-seed mismatch to the same window. The model's
       sigmas of alpha, beta and R/R_G come with the model.
     - Row ``gain_mismatch`` (30 samples, every corner). Model terms pending (``model``).
   * - 2
     - Poles of the follower and the Z- path lie inside the integrator loop, so a 20 MHz pole
       moves f_c by about 6% rather than under 1%.
     - major
     - f_c is set from the simulated response of the whole channel, not from R C_eff alone,
       because the sense X loop (near 2.4 MHz) and the filter follower both sit close to it. The
       MIM array is 3.2 pF behind a 5 kOhm lead resistor rather than the 7.7 pF of the budget.
     - ``ac`` bench at every corner (row ``bandwidth``) and the crossings run of finding 2. The
       rows ``sense_crossing`` (8 MHz) and ``filter_crossing`` (15 MHz, DRIVE break) hold both
       loops above f_c, and the row ``overshoot`` holds the step response to 1%. All three are
       missed by the present cells and stand in the pending list.
   * - 3
     - Broken at OUTFB alone, the filter amplifier's margin reads 60 degrees where the whole loop
       has 45, because the capacitor path acts as local feedback.
     - major
     - The first-stage output is brought out of the filter DVCC as DRIVE and DRIVEFB, joined at
       the top level, and the loop is also broken there.
     - ``loop_filter`` prints the margin at both breaks, at zero and full scale, and every
       reading is held to the row ``pm_filter``. A break whose return ratio never reaches 0 dB
       prints its peak and no margin, and the run fails if no break gives one.
