Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

Bias locked in a false state by a clamp
---------------------------------------

A weak clamp on VN, driven by the start-up node, was tried to make the zero-current state of the
bias core stable at every corner. At ss_cold on the 1 ms ramp the clamp and the injector held each
other in a false state at 0.86 uA, with the start-up branch carrying 32% of the bias. The start-up
block bench (``bias``) caught it with a settling time of 20 us. Cause: two devices on VN pulling
against each other have a stable point between the two proper states. Fix: the clamp was removed.
The core now starts from leakage at tt and ff_hot when the start-up device is missing, which is
harmless, and keeps its zero state at ss_cold, where the start-up fault of the fault check is aimed.

Cascode-less bias current moved with the supply
-----------------------------------------------

Without a cascode the drain of the degenerated device of the bias core followed VDD, and drain
induced barrier lowering moved the output current by 4.5% over 1.62 to 1.98 V. Fix: an
nfet_01v8_lvt cascode with its gate on VN holds that drain near 0.11 V, which leaves 0.85%.

Bench values lost between operating points
------------------------------------------

A deck that compared two operating points read an empty vector, because every ``op`` opens a new
plot and a vector of the old plot is no longer in scope. Fix: the benches carry values from one
analysis to the next as control variables (``set name = $&vector``), and each Tian injection run
writes its own file, which the post script pairs.

Start-up bench passing a bias that never settles
------------------------------------------------

The first bias start-up bench ended its record 20 us after the 1 ms ramp, so an output that never
settled read exactly 20 us and met a 20 us limit. Fix: the record runs 40 us past the ramp, and the
channel's start-up measurement refuses a figure when the output still moves in its final window.

Sense DVCC with a mirror-loaded first stage
-------------------------------------------

A sense DVCC with PMOS current-mirror loads on both lvt pairs and a single mirror-loaded stage
reached about 38 dB of first-stage gain, because nfet_01v8_lvt at L = 5 um gives gm/gds of about
180. R_X = 1 / (A1 g_X) then costs several percent of gain. A two-stage Miller version put its
second pole at 2 to 4 MHz, because the large Z+ copy devices hung their gates on a signal node.
The first cut then used a folded cascode into an NMOS mirror (67 to 70 dB at tt) and a class-A
X stage whose signal device was a small nfet_01v8, with the large PMOS source and its Z+ copy on
a bias line. It met every row at the three corners, but not the structure that the
specification names, and it lost 8% of gain at ff, 105 C, 1.62 V (a staircase error of
3.04 mV). Fix: the fourth try below replaced it.

Sense DVCC with a cascoded PMOS mirror and a class-AB follower
--------------------------------------------------------------

A second sense DVCC kept the lvt pairs and gave them NMOS cascodes biased from each pair's tail,
a low-voltage cascoded pfet_01v8_lvt mirror load, and a Monticelli class-AB follower with small
output and Z+ copy devices at 9 uA quiescent. It met gain, R_X and A1 at tt and ss_cold and cut
the alpha drift over common mode to 0.05%, but failed in two ways. At ff_hot the pfet_01v8_lvt
threshold falls to about 0.21 V, the plain diode that biases the mirror cascodes does not track it,
both cascodes enter triode, A1 falls to 35 dB and the gain to 7.73. With mismatch, each mirror
device carries half the current of both pairs, so the mirror adds about 0.5 mV sigma and the
offset reached 2.32 mV (abs(mean) + 3 sigma, 30 samples, tt). Cause: one PMOS gate drop, a PMOS
cascode and the class-AB P gate share the mirror node, which the headroom at 1.62 V and at
105 C leaves little room for. Mended in the third and fourth tries below, with a tracking
cascode bias and current bleeding in the mirror.

Filter stopband shelf
---------------------

The first filter DVCC met f_c, settling and the DRIVE-break margin at every corner, but above f_c
the response flattened near -5 dB from 3 to 15 MHz, where a first-order lowpass falls to -7 to
-20 dB. Its follower loop crossed 0 dB at 3 to 7 MHz, so above that OUT reverted to 10 kOhm in
parallel with its 2.3 pF, and the 10 kOhm lead resistor in series with the MIM capped what the
MIM could shunt. The second filter DVCC doubled the first-stage current, cut the output and copy
devices to 128 um2 at 5.2 uA of idle current, sped up the class-AB control and halved the lead
resistor. The channel's attenuation at 6 MHz rose from 6.7 to 8.0 dB at tt (12.4 dB for first
order), so the shelf is smaller but still there. Cause: at high frequency the follower's
transconductance is the idle transconductance of the output devices times the first-stage gain,
and the Z- mismatch limit caps that idle transconductance near 0.1 to 0.15 mS. The filter alone
keeps its shelf. The channel does not, because the class-AB sense DVCC's X loop closes near
2.4 MHz and acts as a second pole in cascade: the channel attenuates 16.4 to 18.6 dB at 6 MHz
over the three corners. Note that f_c then depends on that loop as well as on R and C, so the
MIM units were shrunk to 20 um to centre it, and the crossings are what show the window holds.

Z- copy mismatch above its budget
---------------------------------

The first filter DVCC's Z- copies gave I_os of 107 nA sigma at ss_cold (30 samples) against the
100 nA budget line. Fix: the second filter DVCC runs its output devices at 5.2 uA instead of
7.9 uA, so the same mismatch of threshold gives less current, and enlarges the Z- mirrors,
which hang on no signal gate. It gives 64 to 85 nA sigma over the three corners.

Bandwidth outside the window at the crossings
---------------------------------------------

With the first filter the channel's f_3dB was 1.163 MHz at ss, 105 C, 1.62 V with res and cap
high, below the 1.19 MHz limit, though the spread between the crossings (1.163 to 1.912 MHz) fit
the window. Cause: the response sat about 2.5% low. The second filter DVCC's faster follower
lifts it to 1.197 MHz there and 1.977 MHz at ff, -20 C, 1.98 V with res and cap low, both inside
the window by less than 1%. With the class-AB sense DVCC and 20 um MIM units these four
crossings give 1.261 to 1.794 MHz. The crossings of passives against transistors do not fit:
ss, -20 C, 1.62 V with res and cap low gives 2.16 MHz, and ff, 105 C, 1.98 V with res and cap
high gives 1.192 MHz. Cause: the kit's res_high_po and cap_mim_m3_1 corners and the resistor's
temperature coefficient spread R C by about 1.8 between those two crossings, wider than the
window's 1.67, and the capacitance that does not follow the MIM corner narrows that only a
little. Not mended: it stands in the pending list under ``crossings``. A capacitance or time
constant that does not follow the passive corners is needed to close it, since the
specification allows no trim for offset but says nothing of one for bandwidth.

Sense DVCC with a mirror load and class-AB follower, third try
--------------------------------------------------------------

The third sense DVCC kept the structure of the second and mended its block-level faults. A
triode replica of the mirror device biases the mirror cascodes, so their margin tracks the
pfet_01v8_lvt threshold down to ff_hot. Bleeding sources take most of the pair current past the
mirror, which cut the mirror's share of the offset from about 0.5 to 0.27 mV sigma. A larger
capacitor on the P gate holds 61 degrees or more. At block level it met gain, R_X, A1 and margin
at every corner, with 1.63 to 1.83 mV of offset. Its X loop was slower (2.4 MHz at tt), which took
the channel's f_3dB down to 1.36 MHz at tt, and shrinking the MIM units from 22.5 to 20 um
centred it again (1.54 MHz at tt, 1.27 to 1.84 MHz at the crossings) with 18 dB of attenuation
at 6 MHz. In the whole channel it failed three rows at ss_cold. OUT stayed at REF after both
supply ramps although the bias started (1039 us and 40 us), because a self-biased branch of the
DVCC kept a zero-current state. The offset reached 2.06 mV and the gain spread 7.78 at 1.1 V
common mode. Cause: the start-up of the DVCC's own bias loops was never tried from a supply
ramp at block level, and the block offset of 1.83 mV left no room for the filter's Z- mismatch.
Mended in the fourth try below.

Sense DVCC dead after power-up, and its gain spread
---------------------------------------------------

The fourth try found the zero-current state of the third. The cascode of the PMOS bias
reference had its gate on the NMOS cascode bias, which took its current from that same PMOS
reference, so with both at zero IBIAS rose to VDD and nothing flowed (IBIAS 1.62 V at ss_cold).
Fix: the reference device is fed straight from IBIAS with no cascode, so the loop is gone. A gate
biased across a threshold gap from IBIAS also started, but starved the PMOS bias at ff_hot and
cost 6 degrees of margin, so it was not kept. The gain spread came mostly from the tails, whose
mismatch moves voltage tracking almost one for one, and from the pfet_01v8_lvt Z+ copy, which
carries most of the signal current in this class-AB stage. Fix: tails of about 2000 um2 and a
PMOS copy of 1200 um2. The copy gates now set the dominant pole, and their area is where the
channel's bandwidth stays centred (1428 um2 gave 1.169 MHz at ss, 105 C, 1000 um2 gave
2.02 MHz at ff, -20 C). The larger tails lowered the first-stage gain, so R_X at block level is
2.5 to 5.1 Ohm instead of the budget's 3 Ohm, and at ss_cold and 1.1 V the Y cascodes leave the
gain 0.4% low. The Z+ PMOS copy is drawn 0.65% wider than the X device to return that loss,
which costs about 0.1 mV of mean offset. The telescopic DVCC mended below grew out of it.

Gain spread row with no value
-----------------------------

The first run of the row ``gain_mismatch`` gave no value in any of its 90 runs, because the gain
bench printed ``gain_vv`` once for each end of the common-mode range and a statistic needs one
value a sample. Fix: the DC bench prints ``gain_cm_vv`` once, at the row's own common mode, and
the row takes both common modes as separate conditions.

Start-up fault not caught
-------------------------

With the start-up injector left open, the channel's start-up bench at ss_cold printed no figure,
since OUT settled outside the gain and offset window. signoff counts only a pass that turns into
a fail, so the fault read as not caught. Fix: a settled OUT outside the window, or one
still moving at the end, reads as the whole record after the ramp (40 us or 1039 us), which fails
the 20 us limit with a figure.

Sense margin read through the reference
---------------------------------------

With REF through 50 Ohm, the Tian probe at XS and XFB left a second path closed: the current of
R_G and R lifts REF, and the REF gate of the X/REF pair turns that into positive feedback to X of
about 0.08 T. The open-loop system of that break is then itself unstable, and a block bench saw
the reading flip sign. Fix: the loop benches hold REF stiff. That path only lowers the real loop
gain, so the margin they read errs on the safe side.

Symmetrical sense DVCC with bled diode loads
--------------------------------------------

The first design for an 8 MHz X loop was a symmetrical OTA: both lvt pairs into pfet_01v8_lvt
diode loads bled by pfet_01v8 sources, one load mirrored into pg and the other through an NMOS
mirror into ng, and small X and Z+ PMOS in strong inversion with a capacitor on pg. It crossed
0 dB at 9.0 to 11.2 MHz with 60.1 to 69 degrees at the three corners, but its offset was
10.5 mV (30 samples, ss_cold, sigma 3.26 mV), R_Z 0.6 to 0.9 MOhm, and the floating pair
collapsed at ss_cold (xmcn 109 mV short). Cause: each diode node carries about 0.8 pF of pair
drain, and a load pole near 30 MHz then needs a load transconductance whose mismatch, referred
through G1, is at least about 0.9 mV a path with the kit's pfet_01v8_lvt (10.89 mV um).
Smaller bleeds did not help, since the pair drains, not the bleeds, load the node. Not kept.

Symmetrical sense DVCC with drain cascodes
------------------------------------------

The second design put lvt cascodes, biased from the Y tail across a threshold gap, between the
joined pair drains and the diode loads, so that the loads could grow, and ran 80 uA tails. It
crossed at 3.0 to 4.3 MHz with 60.0 degrees at worst, and met gain and gain with mismatch, but
its offset was 2.09 to 2.20 mV (sigma 0.60 to 0.64 mV), over the 2.0 mV row, with headroom down
to -123 mV at ff_hot and R_Z 1.2 to 4.7 MOhm. A 0.14 V cascode gap also left the pairs at the
edge of saturation, where alpha moved from 1.010 to 0.986 over the common-mode range. Cause: the
same bound as above with a smaller node capacitance still leaves about 0.23 mV a path at a 20 MHz
load pole, which with the pairs, the NMOS mirror and the filter's Z- mismatch passes 2.0 mV. Not
kept.

Telescopic sense DVCC mended for headroom
-----------------------------------------

The third design kept the telescopic DVCC and mended its headroom at 1.62 V. With the X and Z+
PMOS drawn equal at 186/6.45 the Y1 cascode xmcy1 went to -37 mV at ss_cold, since the full-scale
V_SG of 0.85 V left pg too low. Fix: the same area drawn 264/4.55. Doubled tails at the old
current density did not fit under the pair source at 0.8 V common mode (0.40 V needed in 0.35 V),
so the tails went to a quarter of the density. A 120/2 Z+ cascode gave only 7 MOhm. The class-AB
NMOS moved to lvt, which opened pg - ng from 0.04 to 0.12 V at ss_cold. Doubling the pair current
lifted the crossing to 3.6 to 4.3 MHz with only 45 to 48 degrees, and a 3600 um2 gate capacitor
on pg was needed for 60 degrees, so the crossing stayed at 1.3 to 2.0 MHz. This met every locked
row.

Overshoot of the small steps at ff_hot
--------------------------------------

With the telescopic sense DVCC mended for headroom and the new filter, the channel overshot the
3.75 mV steps by 1.4 to 2.4% at ff_hot, against 1%, while tt and ss_cold stayed under 0.4%. The
filter was not the cause: 80 or 60 uA filter tails and an added capacitor on DRIVE left the
overshoot where it was. Cause: the sense X loop had only 61.7 degrees at ff_hot and zero scale,
and its closed-loop peaking sat on top of the filter pole. Mended with the pg to ng capacitor and
the lead network of the next section, after which the overshoot is at most 0.47%.

Sense X loop held back by ng and the mirror node
------------------------------------------------

Read with ac runs on the internal nodes, the telescopic DVCC's X loop had two non-dominant
poles. The floating pair runs at about 0.5 uA and drives 1.3 pF of NMOS gates, so ng lagged pg by
28 degrees at 1 MHz and the NMOS half of the output arrived late. The load mirror node d, with
two 720 um2 lvt gates at 0.26 mS, sat at 6.9 MHz. Fix: a 3 pF MIM capacitor from pg to ng makes
ng follow pg, and the pg capacitor sits behind 5 kOhm for a lead zero. Without the pg capacitor
the loop crossed at 3.5 to 5.6 MHz with only 43 to 51 degrees, from the mirror pole. Smaller
mirrors lifted that pole but cost offset (1.95 to 2.21 mV at 140/2.55) or headroom (xml1 39 mV at
100/1.8). The mirror pole therefore sets the crossing at 2.5 to 4.2 MHz.

Cutoff pulled low by an overdamped sense loop
---------------------------------------------

With the lead network and a 2400 um2 pg capacitor the X loop had 75 to 87 degrees, and the
channel's f_3dB fell to 1.138 MHz at ss_cold, under the 1.19 MHz limit, where the peaking of the
old loop had lifted it. Fix: a 1300 um2 capacitor, which leaves 63.6 degrees or more and puts
f_3dB at 1.306, 1.513 and 1.723 MHz (geometric mean 1.500 MHz). Note that this capacitor now
sets f_c along with R and C.

Filter DVCC with indirect compensation
--------------------------------------

The new filter DVCC went through these failures before its first cut. Pairs of 16/0.5 left
12 mV on the tails, and mp ran at a V_DSAT of 0.38 V (widened). A floating pair raised to 20 uA
without scaling its devices moved the X idle current and dropped the crossing from 15.7 to
10.7 MHz (devices scaled with the current). Moving g_X onto the NMOS cut I_os from 248 to 175 nA
but dropped the crossing to 10.9 MHz, since ng follows DRIVE only by gm_cp / gm_cn (made about
equal). Cc into the source of the REF device gave 18 to 28 degrees at ff_hot (kept at the Y1
source). An lvt Z- mirror was 79 mV short of saturation at ff_hot (now pfet_01v8, which also
halved I_os). Narrow-diode cascode biases drifted with temperature, -90 mV at ff, 105 C, 1.62 V
(now a resistor and a cascode replica). With five MIM units the channel was centred but the
follower had 55.5 degrees at ff_hot (seven units kept).

Filter margin lost to the sense cascodes
----------------------------------------

Lengthening the sense X and Z+ cascodes to 400/4 for R_Z added drain capacitance on OUT, and the
filter loop fell to 59.975 degrees at ff_hot, under the 60 degree row. Neither a smaller or larger
Cc, nor a lead resistor in series with the MIM array, nor a capacitor on DRIVE helped. Fix: the
floating pair went from 40 to 45 uA, which gives 63.2 degrees at ff_hot and keeps 16.4 MHz at
ss_cold. At 50 uA the ss_cold crossing fell to 14.5 MHz, under 15 MHz.

Fault patch on the old resistor units
-------------------------------------

After the resistor units were redrawn at 5.73 by 42.86 um, the planted fault ``rg_half_open``
no longer applied, and the fault check reported an error. Fix: the patch was redrawn on the new
line.

Sense headroom traded between corners
-------------------------------------

The mirror cascodes of the sense DVCC kept 42.9 mV at ff_hot while the mirror devices kept
52.3 mV at ss_cold. Moving the mirror's source-drain voltage with its triode replica, or
widening either the cascodes or their replica alone, only moved margin from one corner to the
other (the sum grew by 7 to 10 mV). Fix: 800/1 cascodes on a 240/2 replica, whose V_SG gap to
the cascodes widens when hot, with the triode device re-centred, which gives 54.2 and 64.5 mV.
For the Z+ stack at 1.62 V and 105 C, a longer triode device in the cascode replica lifted
xmpzc to between -17 and +29 mV at ff, 105 C, 1.62 V but dropped R_Z at ss_cold to 5.9 MOhm, a
regular-vt replica put xmpzc at -88 mV, and 500/5 cascodes cost 3 to 4 degrees of the X loop.
None was kept. The Z+ stack was later brought into saturation there by another cascode bias
(section Z+ cascode out of saturation at full scale, below).

Filter stacks short of headroom at 1.62 V and 105 C
----------------------------------------------------

At ff, 105 C, 1.62 V the filter's Z- PMOS mirror cascode had -43 mV and the X PMOS cascode
-20 mV, since the PMOS stacks and the mirror degeneration share 0.52 V. Wider cascodes on one
shared gate still left 35 mV on one stack. Fix: 64/0.5 cascodes with the bias split in two, so
that the X stack gets 25 to 35 mV more than the degenerated mirror. Feeding the class-AB sink
of the replica from the NMOS replica diode dropped the filter loop to 55.9 degrees at ff_hot,
because that gate coupled ng into the floating pair's gates. Fix: the sink has a diode of its
own. Every filter device now keeps 58 mV or more at every corner and crossing.

Offset figure moved by the order of the devices
-----------------------------------------------

With the three new bias devices of the filter appended at the end of the subcircuit, the
offset row read 1.734 mV at ff_hot. Placed in their own groups it read 2.009 mV, over the
2.0 mV limit, with no change to the circuit. Cause: the fixed seeds give each device its draw in
netlist order, so a new device re-deals the draws of every device after it, and a 3 sigma from
30 samples carries about 13% of sampling error. Fix: the devices stay in their own groups, the
offset is judged by the sensitivity budget of ``make offset-budget``, which does not depend on
the draws, and the design was changed until both agreed under 2.0 mV (next section).

Offset at the limit after the faster filter
-------------------------------------------

The faster filter runs its 40 um2 X devices and Z- copies at 14.5 uA of idle current at
ff_hot, and their copy mismatch took the channel's offset sigma to about 0.65 mV. Growing the
sense class-AB NMOS and its copy from 108 to 432 um2, with the pg to ng capacitor grown from 3
to 7.4 pF, took the offset row at ff_hot to 1.95 mV and left every other row met. Sense pairs of
1425 um2 gave 1.83 mV but 59.9 degrees in the X loop at ss_cold and 37.8 mV on the Y1 cascode;
drawn longer instead of wider they cost the mirror cascode at ff_hot 23 mV. Filter X devices of
80 um2 dropped the filter loop to 12.5 MHz at ss_cold and 55.4 degrees at ff_hot. Four tries at
a flatter filter idle current (a 40 uA floating pair, the replica sink fed from IBIAS, a
cascoded feed, longer bias devices) moved it from 4.8 to 14.5 uA over the corners at best to
5.3 to 15.1 uA, because the replica currents rise 13% faster than the bias and the two replica
sides disagree at ss_cold. Not mended: the offset stays at 1.95 mV, over the 1.8 mV budget.

Bandwidth window at the crossings
---------------------------------

Centred on the three locked corners, the channel's f_3dB runs from 1.214 MHz at ss, 105 C,
1.62 V with res and cap high to 2.030 MHz at ss, -20 C, 1.62 V with res and cap low, which
misses the 1.99 MHz limit. Cause: the spread is 1.672, exactly the window's, and pure R C from
the kit's equations already spreads 1.656 between the same two crossings, so no centring on the
locked corners keeps both ends in. Not mended: listed under ``crossings``.

Channel power over its budget with 80 uA filter tails
-----------------------------------------------------

With the new filter's 80 uA tails and the mended sense DVCC the channel drew 1.30 mW at tt,
over the project's 1.2 mW budget. Fix: 60 uA tails with the degeneration raised to 6.7 kOhm for
the same +/-0.4 V range, which gives 1.16 mW. It cost the filter loop 2.3 degrees at ff_hot,
which the 45 uA floating pair later returned.

Filter loop bench failing on a break below 0 dB
-----------------------------------------------

With indirect compensation the filter's return ratio broken at OUTFB never reaches 0 dB, and
the filter_loop block bench failed, because its post was not told that this break may stay
under unity (the channel bench ``loop_filter`` was). Fix: the block bench takes the same option,
and the DRIVE break gives the margin.

A MIM unit lost in a commit
---------------------------

One commit left the filter cell with six MIM units instead of seven, from an experiment that was
not undone. The filter loop then read 57.1 degrees at ff_hot, under the 60 degree row, which is
how it was found. Fix: the seventh unit was restored, and a test now holds the passives bench to
the cell's unit count and both block benches to the cells' resistor units.

Layout: guard rings drawn at the box's corner
---------------------------------------------

The first rings around the device groups were drawn by ``sky130::guard_ring`` with the box at
the group's lower left corner, as for the device generators. The generator centres the ring on
the box, so each ring crossed its group, and the extraction joined every net that it touched.
Fix: the box is set to a point at the centre of the group, and the ring cell is given a fixed
bounding box so that Magic does not redraw it.

Layout: a substrate type painted over the PMOS n-well
-----------------------------------------------------

The PMOS group's ring was first drawn with the generator's substrate type left at psub, which
paints p-substrate around an n-type ring, and the extraction shorted VDD to VSS through it. Fix:
each ring names its own well (psub for the NMOS and resistor groups, nwell for the PMOS group,
pwell for the inner rings of the two deep n-well groups).

Layout: stale cells loaded from disk
------------------------------------

An early script saved each unit cell as a .mag file beside the layout, and a later run loaded the
old file in place of the redrawn unit, so an LVS mismatch stayed after its fix. Fix: the units are
created in memory with ``cellname create``, and nothing but the GDS is written.

Layout: tap strips against the contact and local interconnect rules
-------------------------------------------------------------------

The first tap strips inside the rows broke li.5 and the licon spacing to the neighbouring
diffusion columns, and a strip placed just after a row's first tap gave two taps side by side.
Fix: the strips are 0.41 um of diffusion with 0.4 um on each side, and a new strip goes in only
where the last one lies behind the next unit.

Layout: MIM plate contacts
--------------------------

The first plate connection of the MIM units put via2 under capm, which the kit's rules forbid,
and its metal3 landing was under the minimum area. Fix: the plate is taken up on a metal4 stub to
a via stack beside the unit, and the bottom plate on a metal3 tab below it, each at least the
minimum area.

Layout: taps more than 15 um away
---------------------------------

The kit's latch-up rule (LU.2 in Magic's full rules) wants a tap within 15 um of every
diffusion, and the first rows of long devices had taps only in the rings, up to 40 um away.
Fix: the row builder inserts a tap strip wherever the next unit would end more than 27 um past
the last strip, so that no diffusion lies more than 15 um from one.

Channel figures moved by the resistor model, not by wiring
----------------------------------------------------------

The extraction names each resistor unit ``sky130_fd_pr__res_high_po_5p73``, whose model reads
1.8% higher than the generic ``res_high_po`` at w = 5.73 um that the schematic used. The first
channel run on the extracted core put f_3dB at 1.542 MHz at tt against 1.562 MHz on the
schematic, 1.3% lower, and the whole of that came from the model and none from the wiring. Fix:
every resistor unit of the schematic, of the passives bench and of the filter fixture uses the
5p73 model, so the schematic and the extracted core now agree on R.

Headroom bench on the extracted netlist
---------------------------------------

The headroom bench found its devices by the schematic's names and refused the extracted
netlist, whose devices are fingers with names of Magic's own. Fix: it maps each finger to the
one schematic device with its model, gate, body, pair of ends and length (within 1%), and leaves
out the dummies, whose drain, gate and source are one net. Any finger that maps to no device is
an error. The finger numbers change from one extraction to the next, so the bench names a finger
only beside its schematic device, and Magic swaps drain and source on some fingers, so abs(vds) is
judged and not its sign. Magic also lumps the junction areas of a net onto one finger (a VDD
dummy carries 688 um2), which shifts junction leakage and capacitance between fingers but not
the names or terminals that the bench maps.

Sense currents read through probes of the schematic
---------------------------------------------------

The block benches ``sense_z`` and ``sense_dc`` read the R and R_G currents as ``@r[i]`` of the
schematic's resistor instances, which the extracted cell does not have. Fix: the benches copy
OUT, XS and REF onto replica chains of the same units through voltage-controlled sources and read
the current of an ammeter in each chain.

Output resistance read under the operating point's tolerance
------------------------------------------------------------

The block bench ``sense_z`` took R_Z from two operating points with OUT at 1.09 and 1.11 V,
which differ by some 0.6 nA in 64 uA at 30 MOhm, under what ngspice's default tolerances resolve.
Comparing the extracted core with its schematic found it: at ff_hot the two read 28.2 and
31.5 MOhm at 1.1 V common mode, and a second run of the same extracted deck read 30.4 MOhm in
place of 28.4 at 0.8 V. Fix: R_Z is the inverse of the small-signal conductance at 1 Hz at
OUT = 1.1 V, with the replica of R subtracted. At 1.1 V common mode it gives 11.26 MOhm
extracted and 11.36 MOhm on the schematic at ss_cold, 23.65 and 23.65 at tt, and 30.19 and
30.02 at ff_hot (``make signoff`` on commit 116f138 and ``signoff sim ... sense_z --schematic``
on the same cells).

Channel figures moved by the drawn sense core
---------------------------------------------

The rows of ``make signoff`` on commit da96ee8, which simulates the extracted sense core, were
compared with ``signoff sim signoff/ironshunt.toml BENCH --corner CORNER --schematic`` for every
channel bench that holds the sense cell, at the three corners on the same cells. Gain, gain with
mismatch, function, power, noise, start-up and the filter crossing moved by less than 1%. These
moved by more:

- OUT carries 183 fF of drawn wiring, 47 fF of it to XS. The filter counts OUT into C_eff
  (9.44 pF at tt), so f_3dB falls by 1.84% at tt (1.568 to 1.539 MHz), 1.75% at ss_cold (1.355
  to 1.331 MHz) and 2.08% at ff_hot (1.761 to 1.724 MHz), and settling rises by 2.2 to 2.4%
  with it. The filter loop loses 0.7 to 0.9 degrees (pm_filter 1.0 to 1.5%; 64.14 to
  63.19 degrees at ff_hot).
- pg, the sense X loop's dominant node, carries 0.77 pF of drawn wiring and MIM plate edge ahead
  of its 5 kOhm lead resistor, 0.35 pF of it to ng. The sense crossing falls by 0.8 to 4.6%
  (2.051 to 1.957 MHz at ff_hot) and pm_sense by 1.1 to 2.7% (64.64 to 62.90 degrees at
  ss_cold). The lower crossing also adds to the f_3dB drop above.
- Overshoot moved by 2 to 23% of figures under 0.06% at tt and ss_cold, and by 5.5% at ff_hot
  (0.408 to 0.385%), with the loops above.
- Headroom at ss_cold fell from 55.72 to 54.80 mV (1.65%): the Y1 cascode xmcy1 keeps 102.5 mV of
  vds in place of 103.3 mV at 1.1 V common mode and full scale. This is a DC figure, which wire
  capacitance cannot move. tt reads alike on both (67.83 mV). The likely cause, not traced device
  by device, is that the kit's corner shift of threshold (19 mV at ss and ff, nil at tt) is
  scaled by terms in 1/w and 1/(w l) that the schematic evaluates at a device's total width and
  the extraction at each finger's width.
- The offset row reads 1.81 mV at ff_hot extracted and 1.87 mV on the schematic, and its
  negative end moves by 20 to 33%, because the mean of the 30 samples moves (0.33 against
  0.09 mV at ff_hot and 1.1 V common mode). The extracted cell holds its 61 MOS as 319
  fingers, each with its own mismatch draw scaled by its own area, so the same fixed seeds deal
  other numbers. A second seed at tt (``--seed 7``) gave a sigma of 0.477 mV extracted against
  0.606 mV on the schematic, and the first seed 0.458 against 0.537 mV, differences of 15 and 21%
  against a sampling error of about 13% on each sigma of 30 samples; the sensitivity budget of
  ``make offset-budget`` (0.639 mV sigma, schematic) is the figure that does not depend on the
  draws.
- z_resistance first read 10% lower at ff_hot, which was the bench's own scatter (the section on
  output resistance above). With the small-signal bench it moves by 0.9% or less.

Mirror cascode short at a hot crossing after the drawing changes
----------------------------------------------------------------

The crossings rerun on the extracted core found the sense mirror cascode xmlc1 at 48.2 mV at
ff, 105 C, 1.98 V with res and cap high, 0.8 V common mode and full scale, under the 50 mV row,
where the last crossings run before the layout read 51.5 mV there. The schematic of the same
commit reads 48.5 mV, so the drop came with the cell changes made for the drawing (finger counts
matched to the layout, and the resistor units on the 5.73 um model), not with the extraction.
Not mended: it stands in the pending list under ``crossings``.

A capacitor larger than the kit draws
-------------------------------------

The schematic's pg to ng capacitor was one cap_mim_m3_1 of 60 by 60 um, and the kit's generator
draws MIM units of at most 30 by 30 um, so the first layout could not hold it. Fix: four 30 um
units in parallel (7.3 pF against 7.4 pF), two beside the resistor array and two inside the
PMOS n-well. The finger counts of the schematic's MOS were set at the same time to those of the
drawn units, so that its junction areas and finger widths are the layout's.

Model bench: every operating point restarted from zero
------------------------------------------------------

The first model bench stepped each DVCC device's threshold with ``alter`` of its ``delvto`` and
ran an ``op`` for each step. The sense deck took 119 s at tt, because every ``op`` of the
extracted sense block started from zero and needed gmin stepping (about 0.35 s each). Gate
sources in place of ``delvto`` did not help, and neither did a DC sweep of a selector node:
signoff's start-up file sets ``ngbehavior=hsa``, and in that mode ngspice solves each point of a
DC sweep from zero as well (63 s for one sweep, against 5 s without it). Fix: a short first
pass finds the block's operating point and writes every node voltage as a ``.nodeset``, and
the main deck runs with ``reltol=1e-6``. Each operating point then starts next to its answer
and converges without gmin stepping, and the stepped values agree with fresh operating points
to 1e-13 A. The sense deck takes about 30 s.

Model bench: no noise plot by name
----------------------------------

``setplot noise1`` after the sense block's noise analysis found no plot of that name in the full
deck, although a short deck with the same lines found it, so the density was never read and the
bench stopped. Fix: ``setplot previous`` after the analysis, which takes the spectrum whatever
its number.

Model's cutoff 23% low from the filter's Z- copy
------------------------------------------------

The first model took the filter's current tracking as the chord of its Z- current between X
currents of 3 and 27 uA, 0.746, and predicted 1.18 MHz at tt against the channel's 1.539 MHz.
The filter's Z- copy stops following X near 27 uA (its small-signal tracking there is 0.03),
which the chord averaged in, while the integrator holds the X current near zero. Fix: the filter
port is taken at zero X current (small-signal beta 0.9986 at tt). The Z- copy's compression at
large X currents matters only during large steps, which the settling row covers.

Model's cutoff 3 to 4% off from a lumped filter port
----------------------------------------------------

With the filter as a real R_X, its tracking measured with the 2 pF load on OUT, and its CF node as
a capacitance read at 1 MHz, the model's cutoff was 2.6% low at tt and 5.19% low at ss_cold,
over the 5% row; with the tracking and Z- copy measured with OUT open it was 3.9% high. The
filter's X impedance (1.2 kOhm at DC, the follower's own loop gain), the phase of its Z- copy and
the frequency dependence of its CF admittance each move the response near f_c by a few percent,
and measuring the tracking with the load in place counted the load twice. Fix: the filter is
taken as the two-port that it is between CF and OUT, with its tracking, X impedance, Z- copy and
CF admittance measured over frequency with OUT open, and the channel's OUT load added outside
it. The cutoff then lands within 0.014 to 1.015% of the channel's f3db at the three corners, and
within 1.04% at 0, 2 and 4 pF. A second-order lowpass fitted at the -90 degree point of each
tracking had been tried first and failed for the filter, whose follower's phase never reaches
-90 degrees (it turns back at -62 degrees near 400 MHz), so every tracking is now kept as its
measured table.

Datasheet error deck and wrdata without a scale
-----------------------------------------------

The deck of the output error against the input collects its ``op`` points into one plot of its
own, and ``wrdata`` writes nothing from a plot that has no scale, with no error, which was met
while the deck was written. Fix: the deck sets the shunt voltage as that plot's scale, and
``scripts/datasheet_plots.py`` refuses a missing or short file either way.

Offset budget with a wrong threshold slope
------------------------------------------

``scripts/offset_budget.py`` carried 13.89 mV um as the Pelgrom slope of pfet_01v8_lvt, where
the kit's ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` is 10.89 mV um, so every pfet_01v8_lvt
share was 1.63 times too large in variance. The model bench, which reads the slopes from the
kit's file, gave 0.570 mV sigma at ff_hot against the budget's 0.639 mV, which showed it. Fix:
10.89 mV um, with a test that compares every slope of the budget with the kit's file. ``make
offset-budget`` now gives 0.5695 mV sigma at ff_hot (schematic), 3 sigma 1.708 mV, and the
model bench 0.5696 mV on the extracted core.

Planted R_Z fault that moved the gain by the copy instead
---------------------------------------------------------

The planted fault for the model was first sought among the Z+ cascode gates on a wrong bias net.
Every PMOS cascode gate higher than pc collapsed the Z+ copy current itself (gain 4.2 to 5.5);
a gate on a lower net left the uncascoded copy at 0.6 to 2.1 MOhm and raised the gain, because
xmpz then sat at a larger source-drain voltage than its X-side twin; the NMOS cascode on a high
net only reached 1.3 MOhm. Kept: the NMOS cascode's gate on its own drain at OUT, which leaves
the copy current within 0.9 mV of offset and drops R_Z to 0.05 to 0.19 MOhm at 0.8 V and 1.3 to
1.5 MOhm at 1.1 V. Because that R_Z changes tenfold over the swing, the model's three-point mean
of G_Z is 0.9 to 4.0% from the transistors under the fault, which the fault's record states.

Z+ cascode out of saturation at full scale
------------------------------------------

At ss, 105 C, 1.62 V with res and cap high the channel's f3db fell from 1.200 MHz at 18.75 mV
to 1.111 MHz at 37.5 mV (extracted sense core), under the 1.19 MHz limit. The triode device
under the X and Z+ cascode replica loses mobility when hot, so it gave xmp and xmpz a
source-drain voltage that grew from 0.27 V at ss_cold to 0.42 V at ff, 105 C, 1.62 V, far more
than they need. At full scale the Z+ cascode xmpzc was then left at -21 mV (ss) and -119 mV (ff)
of vds over vdsat at 1.62 V and 105 C, and out of saturation it coupled its gate capacitance onto
OUT, where every capacitance adds to the integrating one. No row saw it, because the locked
bandwidth row runs at 18.75 mV and the locked corners never join 1.62 V with 105 C. Fix: the row
``bandwidth_levels`` holds f3db at 0, 18.75 and 37.5 mV, and the cascode gate now sits one replica
V_SG below a divider of one res_high_po_0p35 unit over five from VDD, loaded by the current that
the gap between the regular-vt xmb0 and an lvt xmbc drives through one more unit. xmp and xmpz
get 0.28 to 0.30 V at 1.62 V and 0.35 to 0.36 V at 1.98 V at every corner and crossing
(schematic), xmpzc keeps 53.7 mV or more at OUT = 1.1 V (35.5 mV at 1.12 V), and f3db at ss,
105 C, 1.62 V reads 1.192 to 1.202 MHz over the three input levels (extracted). Three other
biases were tried on the schematic and left out:

- r_c alone on the IBIAS mirror. Its drop rose 1.57 times from ss_cold to ff, 105 C, 1.62 V, so
  no size kept both R_Z at ss_cold over 10 MOhm and xmpzc in saturation at ff, 105 C, 1.62 V.
- Five units of r_c over the gap, with no divider. The drop was flat (0.27 to 0.31 V), but at
  105 C and 1.98 V f3db at full scale fell by up to 4.4%, to 1.1889 MHz at ff, 105 C, 1.98 V
  with res and cap high on the extracted core, under 1.19 MHz. xmpz needs more room where the
  supply gives it, which the divider adds.
- 400/2 cascodes on a matched replica. They need 20 to 40 mV less vdsat, but f3db fell by 2 to
  7% at the locked corners.

Offset row met only by its draw
-------------------------------

The redrawn sense core extracts its devices in another order, so the fixed seeds deal every
device of it a new draw, and the offset row read 2.289 mV at ff_hot and 0.8 V common mode
(mean -0.29 mV, sigma 0.666 mV over 30 samples) against 1.809 mV before, and 2.16 and 2.12 mV at
tt and ss_cold. The circuit change does not move the offset: ``make offset-budget``, which does
not depend on the draws, gives 0.5692 mV sigma against 0.5695 mV before. Over six sets of seeds
at ff_hot (``make offset-seeds``, ``runs/offset_seeds.md``, extracted core) the row reads 1.62 to
2.44 mV on this circuit and misses in four, and 1.81 to 2.45 mV on the previous one and misses
in five, with a sample sigma of 0.48 to 0.77 mV over the twelve sets, above the budget's
0.57 mV. Cause: the channel's offset sits near 2.1 mV at ff_hot, and the earlier pass
was a favourable draw. Mended in the next section.

Offset spread from narrow resistors and bleeds that followed the common mode
----------------------------------------------------------------------------

400 mismatch samples of the offset bench at ff_hot and 1.1 V common mode (schematic) gave a sigma
of 0.638 mV, 11% over the 0.569 mV of ``make offset-budget``, and the mean moved by 0.12 to
0.25 mV between the two common modes, so the row had no margin anywhere near 2.0 mV. Two causes:

- The budget stepped only MOS thresholds, and the kit also draws a mismatch for every res_high_po
  (a body and a head term). The four 0.35 um wide, 7.5 um long units that degenerate the
  filter's Z- mirrors carry 1.4% sigma each and gave 0.14 to 0.155 mV of offset sigma apiece,
  21% of the variance. With the resistors counted the budget reads 0.6413 mV, within 0.5% of the
  400 samples.
- The sense bleeds hung straight on the pair drains, which ride the common mode. The Y1 bleed
  carries 28 uA and the Y2 bleed 16 uA, so their output conductances differ (0.51 against
  0.29 uS at tt), and 0.3 V of common mode moved them by different currents: 64 of the 76 nA of
  differential current at tt. With ideal bleeds the zero-input shift fell from 0.128 to
  0.023 mV. The rest came from the pairs' own gds, twice as large on the Y2 side, whose drain
  sat 85 mV lower (48/2 cascode at 17 uA against 96/1 at 4.4 uA).

Fix: the Z- mirror resistors are res_high_po_1p41 units of 33.04 um (the same 7.9 kOhm, 0.03 to
0.036 mV each); each bleed has a pfet_01v8_lvt cascode whose gate leaves the bleed the drop of
three res_high_po_0p35 units under an IBIAS mirror current as its vsd, which follows the bleed's
vdsat from ss_cold to ff_hot; the Y2 and REF cascodes are 96/2. The budget at ff_hot and 1.1 V
falls to 0.5751 mV (``runs/offset_budget.md``). The mean of the same 30 samples now moves by 0.013
to 0.019 mV between the common modes at the locked corners (``runs/distributions.md``), and that of
six sets pooled at ff_hot by 0.013 mV against 0.119 mV before (``runs/offset_seeds.md``). One try was left out: shorter Y2
and REF bleeds (L of 11, 9 and 7 um at the same W/L) to match the Y1 bleed's conductance, since
pfet_01v8's gds hardly moves with L there (0.293 against 0.291 uS at L of 9 and 15 um) and the
shift stayed at 1.01 to 1.11 mV at OUT against 1.02 mV.

Bleed cascodes: area and their bias at the crossings
----------------------------------------------------

The first drawing of the bleed cascodes gave them a row of their own, and the cell grew to 213.9
by 729.7 um, over the 0.15 mm2 aimed at. Fix: the four cascodes sit at the end of the X and Z+
cascode row, and r_q became three 42.86 um units like the other bias resistors, so the resistor
row keeps its height (213.9 by 697.5 um). Sizing r_q took two tries on the schematic at the
crossings: with r_q at 140 um of 0.35 um unit on a 12/4 IBIAS mirror, the bleeds kept 48.9 mV
over vdsat at ff, 105 C, 1.62 V and 1.1 V common mode; with the three shorter units on a 13.6/4
mirror, the cascode xmcly kept 49.5 mV there. Cause: at 1.62 V and 105 C the bleed (vdsat 0.37 V)
and its cascode (0.16 V) share 0.66 V, and the res-low crossing at -20 C wants the bleed's vsd at
least 0.32 V, which together leave about 5 mV of window for I R. Fix: a 13.5/4 mirror, which
leaves the bleeds and cascodes 51.7 mV or more at every corner and crossing (schematic).
