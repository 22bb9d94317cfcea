ironshunt datasheet
===================

ironshunt is a rail-current sense front end for the power-capping loop of an accelerator SoC,
in SKY130 from one 1.8 V supply. It reads the voltage V_S across an off-chip shunt and delivers

    V(OUT) = V(REF) + 8 V_S / (1 + s / (2 pi f_c)),   f_c near 1.59 MHz

to the next stage. A sense DVCC forces V_S across R_G = 1.25 kOhm and copies that current from
its Z+ output into R = 10 kOhm, which is at once the sense load and the resistor of a DVCC
grounded-capacitor lowpass ("DVCC-Based First-Order Filter with Grounded Capacitor", Section II,
Fig. 2). The filter DVCC holds OUT at its capacitor node through its X port, and its Z- returns
every current that OUT draws to the capacitor, so the OUT load joins the integrating capacitance.
A constant-gm bias with start-up feeds both DVCCs. The sense DVCC with R_G and R is the drawn core
(ironshunt_sense); the bias and the filter are hand-written SPICE cells.

Every figure below names the run that made it and whether it comes from the DVCC model, from the
schematic, or from the extracted layout of the sense core (Magic, wire capacitance only, with
the bias and filter schematics beside it).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - 0 V, also the substrate and the MIM array's bottom plate
   * - INP, INN
     - input
     - shunt voltage on the sense DVCC's Y1 and Y2, gates only; common mode 0.8 to 1.1 V,
       INP - INN 0 to 37.5 mV
   * - REF
     - input
     - 0.8 V reference; R_G and R return to it, so it sinks 2 V_S / R_G (60 uA at full scale,
       50 to 72 uA over the corners and crossings)
   * - OUT
     - output
     - V(REF) + 8 V_S, 0.8 to 1.1 V, driven by the filter DVCC's X port, with a DC output
       resistance of R

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - one supply, no other rail
   * - Temperature
     - -20 to 105 C
     -
   * - Input common mode
     - 0.8 to 1.1 V
     - both inputs
   * - Differential input
     - 0 to 37.5 mV
     - INP above INN
   * - OUT load
     - 2 pF, and no DC current
     - The DC output resistance of OUT is R, so a DC load current I moves OUT by I R, and the
       input-referred reading by I R / 8. Every bandwidth figure holds for this load. The load
       is part of the integrating capacitance: at tt the -3 dB frequency is 1.888 MHz with no
       load and 1.297 MHz with 4 pF (``runs/model_loads.md``).
   * - REF source
     - 0.8 V, at most 50 Ohm
     - Gain and offset are taken between OUT and the REF pin. A 50 Ohm source lifts the pin by
       2.5 to 3.6 mV at full scale, which a reading against the source rather than the pin
       carries as error.
   * - Input source
     - 100 Ohm, 10 ns edges
     - as in every testbench

Electrical characteristics
--------------------------

Minimum, typical and maximum are over the three locked corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 105 C, res and cap low); typical is tt.
They come from ``make signoff`` (``signoff run signoff/ironshunt.toml``) on the commit that the
README's table of results names, on the extracted sense core with the bias and filter schematics,
30 fixed-seed mismatch samples where a row asks for them. The column of crossings gives the range
of each row's worst figure over the seven crossings that the locked corners leave out, from
``runs/crossings.md`` (``make crossings`` on commit 6410681, same cells and same extracted core); a
figure outside the specification there is marked.

.. list-table::
   :header-rows: 1
   :widths: 22 22 8 8 8 8 12 12

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Specification
     - Crossings
   * - DC gain
     - 3.75 and 33.75 mV, common mode 0.8 and 1.1 V
     - 7.964
     - 7.970
     - 7.973
     - V/V
     - 7.84 to 8.16
     - 7.940 to 7.973
   * - DC gain with mismatch
     - mean -/+ 3 sigma, 30 samples
     - 7.883
     - 7.906 to 8.037
     - 8.051
     - V/V
     - 7.84 to 8.16
     - 7.892 to 7.913 (low end)
   * - Input offset, no trim
     - abs(mean) + 3 sigma, 30 samples, worst common mode
     - 1.705
     - 1.731
     - 1.776
     - mV
     - at most 2.0
     - 1.630 to 1.868
   * - -3 dB bandwidth
     - 2 pF on OUT, 18.75 mV input
     - 1.329
     - 1.535
     - 1.714
     - MHz
     - 1.19 to 1.99
     - 1.196 to 1.998 (1.998 misses, ss, -20 C, 1.62 V, res and cap low)
   * - -3 dB bandwidth over the input range
     - 2 pF on OUT, 0, 18.75 and 37.5 mV input
     - 1.297
     - 1.512 to 1.548
     - 1.735
     - MHz
     - 1.19 to 1.99
     - 1.191 to 1.998 (1.998 and 1.994 miss at 18.75 and 37.5 mV, ss, -20 C, 1.62 V, res and cap low)
   * - DC CMRR
     - 0.8 to 1.1 V, every mismatch sample
     - 82.0
     -
     - 86.1
     - dB
     - at least 60
     - 72.0 to 88.1
   * - Settling to 1%
     - 37.5 mV step, up and down
     - 0.435
     - 0.524
     - 0.601
     - us
     - at most 1.0
     - 0.406 to 0.662
   * - Overshoot
     - 3.75 and 37.5 mV steps
     - 0
     -
     - 0.403
     - %
     - at most 1
     - 0.032 to 0.379
   * - Supply power
     - zero and full-scale input, tt only
     - 1.070
     - 1.173
     -
     - mW
     - at most 1.5
     - 1.042 to 1.426
   * - Input noise
     - .noise, 1 kHz to 1.59 MHz, an estimate
     - 21.5
     - 23.9
     - 27.4
     - uV rms
     - at most 60 (stretch)
     - 18.9 to 31.1
   * - Tracking error
     - input staircase with a common-mode step, input-referred
     -
     - 0.161
     - 0.178
     - mV
     - at most 2.75
     - 0.137 to 0.294
   * - Start-up
     - 1 us and 1 ms supply ramps, 30 mV input, to 3 mV of the settled value
     - 6.94
     - 8.60
     - 11.17
     - us
     - at most 20
     - 7.17 to 9.04
   * - Sense X loop margin
     - zero and full-scale input
     - 63.0
     -
     - 68.0
     - deg
     - at least 60
     - 63.6 to 68.5
   * - Sense X loop crossing
     - zero and full-scale input
     - 1.963
     - 2.318
     - 3.479
     - MHz
     - at least 8 (missed)
     - 1.842 to 2.930 (missed)
   * - Filter X loop margin
     - zero and full-scale output
     - 63.2
     -
     - 87.3
     - deg
     - at least 60
     - 65.0 to 73.3
   * - Filter X loop crossing
     - broken at DRIVE
     - 16.0
     -
     - 27.8
     - MHz
     - at least 15
     - 18.4 to 27.6
   * - Saturation headroom
     - every DVCC device meant to saturate
     - 53.8
     - 67.9
     -
     - mV
     - at least 50
     - -11.3 to 61.2 (missed at three: the Y1 cascode bias source at 1.62 V and 105 C, ss and ff, the Y1 cascode at -20 C with res low)
   * - Z+ output resistance
     - OUT = 1.1 V, full scale
     - 11.15
     - 22.53
     - 22.55
     - MOhm
     - at least 10
     - 0.98 to 37.0 (missed at the four 1.62 V crossings)
   * - Model against transistors
     - DC gain, both common modes, from the model
     - 0.003
     - 0.015
     - 0.015
     - %
     - at most 0.3
     - not run

Offset, gain with mismatch, CMRR, noise and power are also given by the model and its long
distributions below. The rows that are missed (the sense loop's crossing everywhere, and the
bandwidth, headroom and Z+ resistance at some crossings) stand in the project's list of open items
with their figures and reasons. The offset row reads 1.486 to 2.158 mV at ff_hot over six sets of
seeds, over 2.0 mV in one of them, and the six sets pooled read 1.689 mV at 0.8 V and 1.676 mV at
1.1 V common mode (``make offset-seeds``, ``runs/offset_seeds.md``, extracted sense core).

Curves
------

.. image:: datasheet_ac.png
   :width: 560

Gain and phase from the shunt to OUT - REF at the three corners, 2 pF on OUT, 18.75 mV input,
0.8 V common mode (``make datasheet-plots`` on commit 6410681, extracted sense core, bias and
filter schematic).

.. image:: datasheet_step.png
   :width: 560

The full-scale step, 0 to 37.5 mV and back with 10 ns edges (same run).

.. image:: datasheet_error.png
   :width: 560

Output error against the input, referred to the input, at 0.8 and 1.1 V common mode (same run).
The two common modes differ by 0.013 to 0.030 mV over the input range, the channel's CMRR.

.. image:: distribution_offset.png
   :width: 560

Input offset at ff_hot and 1.1 V common mode, the worst place on the model: 100,000 model
samples beside the channel's 30 fixed-seed mismatch samples (``make distributions`` on commit
6410681).

.. image:: ironshunt_sense_layout.png
   :width: 360

The drawn sense core, 213.94 by 697.5 um (``make layout-png``).

The DVCC model
--------------

The model in ``model/dvcc.py`` treats each DVCC as its terminal equations with the errors of its
ports: voltage tracking alpha, current tracking beta, the X resistance R_X, the Z conductance
G_Z = 1 / R_Z, the capacitances C_Z and C_Y, an input offset, a Z current offset and a noise
density. It builds the channel from the two DVCCs with R, R_G, the MIM array and the OUT load,
and predicts

    gain = alpha beta R_par / (R_G + R_X),   R_par = 1 / (1/R + G_Z,sense + G_Z,filter / (alpha_f beta_f))

with the cutoff from its full frequency response and the offset and noise from the terms of
both DVCCs. The filter's Z- current offset I_os refers to the input as R_G I_os, because at DC
the integrator holds the Z- current at zero and X must deliver I_os into R; the filter's voltage
offset only moves CF against OUT.

The command bench ``model`` (``python3 -m model.bench``) takes every parameter from block decks of
its own at each corner, on the same netlists as the channel: the sense cell with the channel's
bias, OUT held at REF, alpha with the X stage unloaded at 0.8, 0.95 and 1.1 V common mode; beta,
R_X and the Z+ current at X currents of 0, 3 and 27 uA; R_Z at OUT - REF of 0, 0.15 and 0.3 V (the
mean conductance over the swing of the gain's two points); C_Z, C_Y, the tracking over frequency,
and the noise density from .noise. The filter cell is held at CF, and its X port is measured with
OUT open over frequency (tracking, X impedance, Z- copy, and the admittance at CF). The offset
sigma is from the kit's mismatch coefficients with the block's operating point: every DVCC MOS
gets a 1 mV gate step in turn, and its shift of the offset and of the gain is weighed by the kit's
threshold sigma for its area; R against R_G adds the kit's res_high_po sigma. The bias cell's own
mismatch and the DVCCs' own resistors are left out, and so are the kit's small geometric factors
on each device's threshold shift (within about 3%). The same command simulates the channel's DC
gain and ac at that corner.

The parameters below are the table that ``make distributions`` writes into
``runs/distributions.md`` (commit 6410681) from the ``model_parameters.json`` of
``signoff sim signoff/ironshunt.toml model`` at each corner (extracted sense core, bias and filter
schematic). The sense figures are at 0.8 V common mode where no common mode is named.

.. list-table::
   :header-rows: 1
   :widths: 40 16 15 15 15

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Sense alpha at 0.8 / 0.95 / 1.1 V
     -
     - 0.99992 / 1.00023 / 1.00035
     - 0.99995 / 1.00027 / 1.00026
     - 0.99990 / 1.00023 / 1.00036
   * - Sense beta, 3 to 27 uA
     -
     - 1.00003
     - 1.00004
     - 1.00004
   * - Sense R_X at 0 / 3 / 27 uA
     - Ohm
     - 1.44 / 1.49 / 1.25
     - 2.14 / 2.12 / 1.56
     - 3.24 / 3.16 / 1.69
   * - Sense R_Z at OUT - REF of 0 / 0.15 / 0.3 V
     - MOhm
     - 45.4 / 45.7 / 22.3
     - 55.3 / 43.7 / 10.8
     - 30.6 / 38.3 / 20.7
   * - Sense C_Z at OUT / C_Y at Y1
     - fF
     - 369 / 2921
     - 379 / 3032
     - 362 / 2874
   * - Sense tracking -3 dB
     - MHz
     - 5.30
     - 6.99
     - 4.05
   * - Sense offset sigma, 1.1 V
     - mV
     - 0.466
     - 0.486
     - 0.449
   * - Sense noise, white / flicker corner
     - nV/rtHz / kHz
     - 16.38 / 2.3
     - 15.14 / 2.2
     - 18.38 / 2.3
   * - Filter alpha / beta at zero X current
     -
     - 0.99806 / 0.99886
     - 0.99885 / 0.99807
     - 0.99801 / 0.99995
   * - Filter R_X at 0 / 3 / 27 uA
     - Ohm
     - 1186 / 1476 / 2115
     - 1921 / 2360 / 2561
     - 936 / 1080 / 1870
   * - Filter R_Z at CF of 0.8 / 1.1 V
     - MOhm
     - 5.54 / 3.98
     - 6.54 / 4.09
     - 5.10 / 4.11
   * - Filter Z- current at zero input / sigma
     - nA
     - -20.0 / 252
     - -25.5 / 191
     - -6.7 / 315
   * - Filter C_Z at CF (with the X node) / C_Y
     - fF
     - 1442 / 50
     - 1610 / 51
     - 1260 / 49
   * - Filter Z- noise, white / flicker corner
     - pA/rtHz / kHz
     - 5.93 / 45.9
     - 4.28 / 40.7
     - 8.10 / 48.8
   * - R / R_G
     - Ohm
     - 10001.7 / 1250.22
     - 11126.9 / 1390.86
     - 8938.4 / 1117.30
   * - MIM array
     - pF
     - 5.684
     - 6.398
     - 5.011
   * - Model DC gain, 0.8 / 1.1 V
     - V/V
     - 7.9715 / 7.9746
     - 7.9685 / 7.9682
     - 7.9643 / 7.9677
   * - Channel DC gain, 0.8 / 1.1 V
     - V/V
     - 7.9704 / 7.9734
     - 7.9682 / 7.9681
     - 7.9640 / 7.9675
   * - Model cutoff / channel f3db, 2 pF
     - MHz
     - 1.5347 / 1.5348
     - 1.3202 / 1.3292
     - 1.7307 / 1.7142
   * - Model offset, mean / sigma at 1.1 V
     - mV
     - -0.001 / 0.563
     - 0.002 / 0.554
     - 0.013 / 0.571
   * - Model input noise, 1 kHz to 1.59 MHz
     - uV
     - 23.2
     - 20.9
     - 26.5
   * - Model gain sigma
     - %
     - 0.337
     - 0.438
     - 0.252

The model's gain is held to 7.84 to 8.16 V/V at every corner (project row
``model_gain_range``, 7.964 to 7.972) and its cutoff to 5% of the channel's f3db (row
``model_cutoff``, 0.004 to 0.963%); the locked row ``model_gain`` holds its gain to 0.3% of the
transistors' (0.003 to 0.015%). At 0, 2 and 4 pF on OUT the cutoff stayed within 1.04% of the
channel's f3db at every corner on commit 51f3461 (``make model-loads``, ``runs/model_loads.md``,
not rerun since).

``make distributions`` (``runs/distributions.md``, commit 6410681) draws 100,000 channels a corner
and common mode from the model's sensitivities and sets them beside the channel's 30 fixed-seed
mismatch samples of the same corner. The model's offset reaches 1.672 to 1.735 mV (abs(mean) + 3
sigma), from 0.001 mV above to 0.042 mV below the 30 samples, with a sigma of 0.556 to 0.574 mV
against their 0.557 to 0.562 mV, and 0.033 to 0.052% of its samples fall outside +/-2.0 mV; its
gain sigma is 1.25 to 1.28 times the samples', and 0 to 0.016% of its samples fall outside 7.84 to
8.16 V/V. The model leaves out the mismatch of the DVCCs' own resistors, of which the filter's Z-
mirror degeneration is 1.4% of the offset budget's variance at ff_hot (``make offset-budget``, ``runs/offset_budget.md``).
The model's noise is 20.9 to 26.5 uV, against 21.5 to 27.4 uV from the channel's .noise.

Changes from the split-supply original
--------------------------------------

The filter starts from the grounded-capacitor lowpass of "DVCC-Based First-Order Filter with
Grounded Capacitor" (Section II, Fig. 2), whose CMOS DVCC (Fig. 5) runs from +/-0.9 V with two
fixed bias voltages. Each change below was made for the reason beside it.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - One supply of 1.62 to 1.98 V, with the signal ground at REF = 0.8 V
     - The SoC gives one rail. REF at 0.8 V puts the 0.8 to 1.1 V output and the pairs' common
       mode where every device keeps its saturation margin down to 1.62 V.
   * - Ground made a reference input (REF), on the filter's V_i1 and Y2 and on the sense
       DVCC's REF pair
     - The next stage reads OUT against its own reference, so gain and offset are taken
       against the REF pin, which also sinks the current of R_G and R.
   * - A sense DVCC added ahead of the filter, with only a Z+ output; the filter keeps only Z-
     - The shunt voltage must be amplified by 8 before filtering, and an unused Z copy would
       cost current and offset.
   * - R_L and the filter resistor merged into one R, fed in Norton form by the Z+ current
     - A separate R_L would sit in series with the filter resistor (Section III, eq. 15) and
       move the pole to 1 / (2 pi (R + R_L) C). One resistor keeps R = 10 kOhm, saves a
       resistor and its mismatch, and sets the gain as R / R_G.
   * - C_eff counts the OUT node and its 2 pF load: 7 MIM units of 0.81 pF (5.68 pF at tt)
       instead of 10 pF
     - Z- copies every current that OUT draws onto CF, so the load adds one for one to the MIM
       capacitor. With 10 pF of MIM, f_c would fall to about 1.05 MHz at ss_cold.
   * - nfet_01v8_lvt input pairs of 950 um2 a device, each pair in its own isolated p-well with
       its body on its common source
     - Body effect with the bodies at VSS moved alpha by 1.4 to 1.9% over the common-mode range;
       the area sets the offset.
   * - pfet_01v8_lvt mirror loads with cascodes, and cascoded bleeding sources
     - pfet_01v8 diode loads do not fit at 1.62 V and 1.1 V common mode, and the bleeds keep most
       of the pair current, and its mismatch, out of the mirror. Their cascodes keep the Y
       drains, which ride the common mode, from moving the bleed currents into an offset.
   * - Class-AB (Monticelli) X stages, copied by equal Z stages with cascodes
     - X must source and sink the 30 uA of a full-scale step with R_X of a few ohm, and the
       copies must track to 0.4% in gain.
   * - Source-degenerated filter pairs (6.7 kOhm), and degenerated, cascoded Z- mirrors
     - The filter DVCC sees OUT - REF, up to 300 mV, across both pairs at DC, and its Z- current
       offset refers to the input as R_G I_os.
   * - A constant-gm bias with start-up in place of the fixed bias voltages
     - Every current and gm follows res_high_po as R does, and the start-up takes the bias out of
       its zero-current state for 1 us and 1 ms supply ramps.
   * - Compensation: a MIM from pg to ng with a lead resistor and gate capacitor on pg in the
       sense DVCC, and a MIM from X into the Y1 source in the filter
     - Each X-follower loop keeps 60 degrees with its real load; the sense loop's gate capacitor
       also centres f_c on the window.
   * - R and R_G from one array of equal 2.5 kOhm res_high_po units (R four in series, R_G two in
       parallel), interdigitated with dummies and a Kelvin REF
     - The gain is the ratio R / R_G, held to 0.2% by matching rather than absolute value.
