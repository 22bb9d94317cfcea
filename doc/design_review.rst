Design review
=============

The architecture was reviewed before circuit work by reviewers who had only the specification
and the architecture, and again later from the same two documents. Each finding below was worked
by hand from the architecture and its budgets. The architecture was corrected for every finding of
the first review, and the design answers each finding of the second. The first channel was then
reviewed with simulations of its committed netlists at the three locked corners and at the seven
crossings of ``runs/crossings.toml``, and its failing cases are the third table. The changed DVCCs
that answer them were described in a page of their own and reviewed, before any circuit work, by a
reviewer who had only that page and the specification; the last table holds its findings. The
last column of each table names the bench, row or test that covers the finding, and says plainly
where that part is not built yet or not met. Every such part also stands in ``signoff/pending``.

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
     - ``ac`` bench with 2 pF on OUT at every corner (row ``bandwidth``), and ``make
       model-loads`` (``runs/model_loads.md``), where the channel's f3db at 0, 2 and 4 pF lies
       within 1.04% of the DVCC model's cutoff at the three corners (row ``model_cutoff`` holds
       the 2 pF case to 5% in every run).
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
     - ``gain`` bench at 0.8 and 1.1 V (rows ``gain`` and ``gain_mismatch``), and the model
       bench, which measures alpha with the X stage unloaded at 0.8, 0.95 and 1.1 V: 0.9997 to
       1.0002 at the three corners.
   * - 4
     - At DC the integrator forces the filter's Z- current to zero, so the Z- copy mismatch
       I_os refers to the input as R_G I_os, not as a voltage offset over 8.
     - major
     - The budget carries R_G sigma(I_os) at 0.12 mV (I_os at most 100 nA sigma).
     - ``offset`` bench with mismatch at both common modes (rows ``offset``, ``cmrr``). The
       model bench prints the filter's Z- current at zero input (-25.5 to -6.7 nA, sigma 191
       to 315 nA over the corners from its MOS, above the budget's 100 nA, while the offset row
       is met) and carries it into the model's offset as R_G I_os; the model's abs(mean) + 3 sigma
       (1.67 to 1.74 mV) lies within 0.042 mV of the 30-sample rows (``runs/distributions.md``).
   * - 5
     - The output-stage transconductance sets both R_X and the Z+ copy error, so their product
       fixes the copy term at sigma(dV_T) / (sqrt(2) A1) whatever the quiescent current.
     - major
     - The sense input stage has at least 60 dB of gain.
     - ``offset`` and ``gain`` benches, and the ``sense_dc`` block bench, which prints R_X at
       the XS port: 2.5 to 5.1 Ohm over the corners, above the budget's 3 Ohm, with the gain rows
       met because the Z+ copy is drawn 0.65% wide. The model bench measures R_X at 0, 3 and
       27 uA on the extracted core: 1.2 to 3.1 Ohm.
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
     - Row ``gain_mismatch`` (30 samples, every corner), and the model bench's gain sigma from
       every DVCC device and the resistor ratio (0.26 to 0.45%), which ``make distributions``
       draws 100,000 times a corner beside the 30 samples (sigma within 2% of theirs).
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

Review of the first channel
---------------------------

Figures in this table come from the schematic, from ``make signoff`` at the three locked corners
on the commit that the README's table names, unless a crossing is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sense X loop crossed 0 dB at 1.52 to 1.64 MHz at tt, so f_c came from the transistor
       loops and not from R C_eff, the locked corners looked centred only because both loops
       run on the constant-gm bias, and the crossings of passives against transistors spread to
       1.815.
     - major
     - Not met. Three sense DVCCs were designed for 8 MHz (Design failures, from the symmetrical
       DVCC with bled diode loads on): the
       symmetrical DVCC with bled diode loads reached 9 to 11 MHz with an offset of 10.5 mV, the
       same with drain cascodes 3.0 to 4.3 MHz with 2.1 to 2.2 mV, and the telescopic DVCC
       1.3 to 2.0 MHz with the offset met. With pfet_01v8_lvt mirror loads the per-path load
       offset is about 2 pi f_p C_d sigma(dV_T) / G1, so a load pole fast enough for 8 MHz costs
       more offset than the 2.0 mV row leaves. The product keeps the telescopic DVCC, with a
       7.3 pF capacitor from pg to ng and a lead network on pg, which lifts the crossing to 1.95
       to 3.48 MHz with 63.0 degrees or more on the extracted sense core. f_c is still shaped by
       this loop, and the pg gate capacitor was sized on the schematic to centre it; the
       extracted core gives 1.329, 1.535 and 1.714 MHz, a geometric mean of 1.518 MHz against
       the window's 1.539 MHz.
     - Row ``sense_crossing`` (in the pending list with its figure), rows ``pm_sense`` and
       ``bandwidth``, and ``make crossings`` (``runs/crossings.md``).
   * - 2
     - The filter cell's own transimpedance was only 3.4 dB down at 10 MHz, because the MIM array
       sat behind a follower that crossed 0 dB at 3.7 to 6.3 MHz, and the channel overshot a
       3.75 mV step by 1.6 to 3.6% and a full-scale step by up to 8.7%.
     - major
     - A new filter DVCC: 60 uA degenerated pairs into one DRIVE node, a Monticelli class-AB
       stage with a 45 uA floating pair and 40 um2 output devices, indirect compensation from
       OUT into the source of the Y1 device, and seven 20 um MIM units straight on CF with no
       lead resistor. Its loop crosses at 16.0 to 27.8 MHz with 63.2 degrees or more, the
       filter cell is 14.9 to 19.7 dB down at 10 MHz, and the channel overshoots by at most
       0.40%.
     - Rows ``filter_crossing``, ``pm_filter``, ``filter_rejection`` (block bench
       ``filter_ac``, OUT fed by a Norton current with 20 MOhm and 0.3 pF) and ``overshoot``
       (3.75 and 37.5 mV steps, up and down).
   * - 3
     - At 1.62 V and 1.1 V common mode the Y1 cascode xmcy1 of the sense DVCC was in triode at
       full scale, because pg sat one X PMOS V_SG below VDD, and alpha fell from 0.997 to
       0.985. The tail cascodes were in triode at 0.8 V common mode.
     - major
     - The X and Z+ PMOS are drawn 264/4.55 (same area, about 70 mV less V_SG at full scale), the
       pair tails run at about 72 uA on lower-density tail devices, and the pair drain gap comes
       from an nfet_01v8_lvt in strong inversion. The mirror cascodes are 800/1 on a replica of
       lower density, whose V_SG gap widens when hot. The least margin of either DVCC is 67.8 mV
       at tt, 55.7 mV at ss_cold and 53.8 mV at ff_hot on the extracted sense core. At 1.62 V
       with res low and -20 C the Y1 cascode keeps 21.4 mV (a crossing, listed).
     - Row ``headroom`` (command bench ``headroom``, every DVCC device at 0.8 and 1.1 V common
       mode, zero and full scale), and ``make crossings``.
   * - 4
     - At ff, 105 C, 1.62 V and OUT = 1.1 V the Z+ cascode xmpzc was 126 mV into triode, and R_Z
       fell to 0.36 MOhm, because its gate came from a 3 uA diode that did not follow the
       class-AB peak.
     - major
     - The cascodes are 400/4, and their gate follows a replica of them below a supply divider
       (case 7). R_Z is 11.15 to 22.55 MOhm at the locked corners (extracted sense core). At the
       four 1.62 V crossings xmpzc saturates, but both PMOS of the Z+ stack sit near their edge
       and R_Z is 0.98 to 6.18 MOhm (crossings, listed).
     - Rows ``z_resistance`` (block bench ``sense_z`` with the channel's bias) and ``headroom``,
       and ``make crossings``.
   * - 5
     - The Z+ copy drawn 0.65% wide added a constant gain to cancel a loss that moved from 0.36
       to 1.59% over the corners, and moved the mean offset.
     - major
     - The copy is drawn equal, and the loss was mended at its causes (input headroom, R_X of
       1.2 to 4.2 Ohm, R_Z). Gain is 7.964 to 7.973 and gain with mismatch 7.883 at worst
       (extracted sense core).
     - Rows ``gain`` and ``gain_mismatch``, and ``tests/test_netlists.py``, which holds every X,
       Z+ and Z- copy to the size of the device that it copies.
   * - 6
     - Three deliberate errors in a copy of ``scripts/post.py`` passed every test, short records
       passed, ``sense_op`` printed nothing, the filter_loop block bench's readings were nowhere,
       the start-up patch needed fuzz, ``make crossings`` kept only the last corner, and the
       documents cited a document that is not in the project.
     - minor
     - ``tests/test_post.py`` runs each post end to end on records with known answers. Each of
       the three errors was applied to a copy and failed at least one test (a doubled
       settle_us, the best margin printed in place of the worst, OUT and REF swapped). Every
       post takes the bench's end time and refuses a shorter record. ``sense_op`` is replaced by
       the ``headroom`` bench. The filter_loop block bench reads 22.3 MHz and 70.1 degrees at
       tt, 16.0 MHz and 83.0 degrees at ss_cold, and 27.5 MHz and 63.2 degrees at ff_hot. Both
       fault patches apply with ``git apply --check``, ``make crossings`` keeps every corner, and
       ``requirements.txt`` lists numpy and pytest.
     - ``make test``, and the README's table and ``runs/crossings.md``, each of which names its
       commit.
   * - 7
     - At ss, 105 C, 1.62 V full-scale f3db fell to 1.111 MHz, since the triode-biased Z+ cascode
       left saturation.
     - major
     - Cascode gate from a supply divider and a threshold gap, so xmpzc keeps 53.7 mV everywhere.
     - Row ``bandwidth_levels``, and ``make crossings``.
   * - 8
     - Offset 2.29 mV at ff_hot: narrow Z- mirror resistors and uncascoded bleeds on drains
       riding the common mode added spread and shift.
     - major
     - 1.41 um resistors, cascoded bleeds, 96/2 Y2 and REF cascodes.
     - Rows ``offset``, ``cmrr``; ``make offset-budget``, ``make offset-seeds``.

Review of the changed DVCCs
---------------------------

The page given to the reviewer described the changed DVCCs as follows. The sense DVCC became a
symmetrical (current-mirror) OTA: two nfet_01v8_lvt pairs of about 950 um2 a device with their
bodies on their sources and cascoded tails, pfet_01v8_lvt diode loads bled by pfet_01v8 sources,
one load mirrored into PG and the other through an NMOS mirror into NG, a Monticelli floating
pair between them, and cascoded X and Z+ PMOS of about 400 um2 drawn equal, compensated on PG
for a 10 MHz crossing. The filter DVCC became degenerated lvt pairs on one DRIVE node, a
Monticelli class-AB stage with 40 um2 output devices, Z- copies through degenerated cascoded
mirrors, indirect compensation from OUT for 15 MHz, and about 7.7 pF of MIM straight on CF.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 4.05 pF of X and Z+ gate on PG the sense loop cannot cross above 6.2 MHz at tt and
       5.1 MHz at ss, 105 C, and the bled diode loads put a pole at 6.7 to 13 MHz.
     - blocker
     - Confirmed in simulation. The symmetrical DVCC with small, strongly inverted X devices and
       a PG capacitor reached 9 to 11 MHz but failed offset (finding 2). The product keeps the
       telescopic sense DVCC and misses 8 MHz (third table, case 1).
     - Row ``sense_crossing``, in the pending list.
   * - 2
     - pfet_01v8_lvt matches 2.0 times worse than the input pairs (10.89 mV um), so the loads
       alone take the offset past 2.0 mV.
     - blocker
     - Confirmed: 10.5 mV with bled loads, 2.1 to 2.2 mV with drain cascodes. pfet_01v8 loads do
       not fit at 1.62 V and 1.1 V common mode. The product's telescopic DVCC keeps 720 um2
       lvt loads behind cascodes, and the channel gives 1.68 to 1.78 mV at the three corners on
       the extracted sense core with the default seeds and 1.69 mV over six sets pooled at
       ff_hot, with 15% of the budget's variance in those loads (``make offset-budget``).
     - Row ``offset`` (30 samples at 0.8 and 1.1 V).
   * - 3
     - The uncascoded mirror A copies 2 to 8% high, 0.67 to 2.8 mV at the input.
     - major
     - The symmetrical DVCCs cascoded both mirrors. The product's telescopic DVCC has one
       cascoded mirror with its cascode bias from a replica.
     - Row ``offset``; the mean is under 0.2 mV.
   * - 4
     - With 7.7 pF of MIM, res and cap high at 105 C give 1.15 MHz, under the 1.19 MHz floor.
     - major
     - Seven 20 um units (5.7 pF) with the channel centred on the schematic; on the
       extracted sense core the locked corners give 1.329 to 1.714 MHz, a geometric mean of
       1.518 MHz. The crossings of passives against transistors still spread wider than the
       window (pure R C from the kit's equations: ``passives`` block bench).
     - Row ``bandwidth`` and ``make crossings``, listed under ``crossings``.
   * - 5
     - 15 MHz at 60 degrees is beyond the two-stage limit with 40 uA tails.
     - major
     - Indirect compensation into the Y1 source sets the crossing by g_X Cc / (C_DRIVE (C_L +
       Cc)) rather than by Gm1, and 60 uA tails with a 45 uA floating pair give 16.0 MHz or more
       with 63.2 degrees.
     - Rows ``filter_crossing`` and ``pm_filter``.
   * - 6
     - The X/Z+ copy mismatch and the R ratio use 1.77% of the 2% gain window at 3 sigma.
     - minor
     - The product's PMOS copies stay at 1200 um2 and the NMOS copies grew to 432 um2. Gain
       with mismatch is 7.883 at worst (extracted sense core).
     - Row ``gain_mismatch``.
   * - 7
     - The floating pair carries 13.3 uA against 5 uA in its replicas, so the X quiescent moves.
     - minor
     - Applies to the symmetrical DVCC, which was not kept. In the filter the floating pair and
       its replicas are scaled together.
     - Row ``pm_filter`` and the ``filter_dc`` block bench.

Drawn sense core
----------------

The architecture's layout plan and the specification's matching were held against the drawn
sense core, ``layout/ironshunt_sense.tcl``, as below. The extraction carries wire capacitance
only and the kit's mismatch model has no gradient, so what common centroids and Kelvin wiring buy
against a process gradient or a wire drop is by construction in the script, and no run measures
it; the rows below say which runs cover the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Asked of the drawn core
     - As drawn
     - Covered by
   * - 1
     - Each lvt pair as a common-centroid quad, in an isolated well.
     - Y1/Y2 and X/REF each ABBA over BAAB over two rows, with a dummy at each row end, each in
       a deep n-well of its own with an inner p-well ring tied to the pair's common source.
     - LVS of ``signoff run signoff/ironshunt_sense.toml``; row ``offset`` on the extracted core
       (1.68 to 1.78 mV at the three corners with the default seeds).
   * - 2
     - Tails, mirror loads and the X and Z+ devices interdigitated with their partners.
     - Tails as a checkerboard over two rows, the X and Z+ sinks, PMOS sources and cascodes, the
       mirror load and its cascodes ABBA or alternating, each with dummies at the row ends.
     - LVS; rows ``gain_mismatch`` (7.883 at worst) and ``offset``.
   * - 3
     - R_G and R as one array of equal units with dummies, their centroids coincident.
     - Eight 5.73 by 42.86 um units in the order D R G R R G R D.
     - Row ``core_gain`` (7.980 to 7.991); the planted faults ``rg_half_open`` (row
       ``function_tt`` of the channel) and ``r_unit_on_dummy_net`` (LVS).
   * - 4
     - REF as a Kelvin connection.
     - The REF ends of R_G and R meet on one track, the REF trunk touches it at one point, and
       the REF gate is taken from that trunk.
     - LVS shows one REF net. No run shows the Kelvin effect, since the extraction has no wire
       resistance.
   * - 5
     - Substrate and well taps around every group; every port labelled.
     - Rings around each group, tap strips inside the rows within 15 um of every diffusion, and
       the nine ports labelled on metal3 at the tops of their trunks.
     - DRC with the kit's KLayout deck and Magic's full rules, whose LU.2 checks the 15 um
       (zero errors); LVS with the schematic's port order.
   * - 6
     - The drawn wiring moves no row out of its limits.
     - Wire capacitance extracted on every net (parasitics "c").
     - Every row of the channel on the extracted core; the nets that move a figure by more
       than 1% are in the design failures (OUT and pg).
