# ironshunt

ironshunt is a rail-current sense front end in SKY130 for the power-capping loop of an
accelerator SoC. It reads the voltage V_S across an off-chip shunt (0 to 37.5 mV, common mode
0.8 to 1.1 V) and delivers V(OUT) = V(REF) + 8 V_S, lowpass filtered at 1.59 MHz, from one supply
of 1.62 to 1.98 V over -20 to 105 C. Two differential-difference current conveyors (DVCCs), a
constant-gm bias with start-up, and matched res_high_po and cap_mim_m3_1 devices make the
channel. The filter is the grounded-capacitor DVCC lowpass of "DVCC-Based First-Order Filter with
Grounded Capacitor" (Section II, Fig. 2), driven in Norton form by the sense DVCC's Z+ current in
parallel with the shared 10 kOhm resistor, so the sense load and the filter resistor are one.

## Block diagram

```
             +------------------ ironshunt_sense ------------------+
  INP ---Y1--|  sense DVCC  X ---+-- XS            Z+ --------------+------------- OUT
  INN ---Y2--|  (lvt pairs,      |                                  |          |
             |   PMOS mirror,    R_G 1.25k                         R 10k       |
  REF -------|--ref class-AB)    |                                  |          |
             +------------------+-------------- REF ---------------+          |
                                                                              |
             +------------------ ironshunt_filter -----------------+          |
             |  filter DVCC  Y1 -- CF --+-- Z-        X -----------|----------+
  REF -------|--Y2, ref          C 7 x 0.81p MIM                  |
             +--------------------------+---- VSS -----------------+
  ironshunt_bias (constant-gm, start-up) --- IB_SENSE, IB_FILTER --> both DVCCs
```

| Cell | File | Ports |
|---|---|---|
| ironshunt_bias | ip/ironshunt_bias.spice | VDD VSS IB_SENSE IB_FILTER |
| ironshunt_sense | ip/ironshunt_sense.spice (with ip/ironshunt_dvcc_sense.spice) | VDD VSS INP INN REF OUT XS XFB IBIAS |
| ironshunt_filter | ip/ironshunt_filter.spice (with ip/ironshunt_dvcc_filter.spice) | VDD VSS REF OUT OUTFB CF DRIVE DRIVEFB IBIAS |
| ironshunt | ip/ironshunt.spice | VDD VSS INP INN REF OUT |

XS and XFB, OUT and OUTFB, and DRIVE and DRIVEFB (the filter's first-stage output) are joined
only in the top level, so that a testbench can break each amplifier loop there.

## Design notes

Row figures in these notes come from the `make signoff` run that the table of results names,
which simulates the extracted sense core with the bias and filter on their schematics. The
figures of the crossings come from `runs/crossings.md` (its own commit, with the same cells and
the same extracted sense core). The others come from the block bench or make target named beside
them, run with `signoff sim` on the cells of that same commit at tt, ss_cold and ff_hot, and each
says whether its cell was extracted or schematic.

- The bias is a constant-gm beta multiplier with a res_high_po resistor. It gives 10.4 uA into
  each DVCC at tt, 7.8 uA at ss_cold and 14.8 uA at ff_hot (block bench `bias_dc`, schematic), and
  every current inside the DVCCs follows it.
- The sense DVCC has two nfet_01v8_lvt pairs of 950 um2 a device, each with its body on its tail,
  on long cascoded tails of about 72 uA. Cascodes that ride on the tails take the pair drains to a
  cascoded pfet_01v8_lvt mirror load, and bleeding sources keep most of the pair current out of
  the mirror. The bleeds are cascoded, each with the drop of a res_high_po string under an IBIAS
  mirror current as its vsd, so that the Y drains, which ride the common mode, do not move their
  currents. The output node pg drives a Monticelli class-AB X stage. Its 1200 um2 PMOS and 432
  um2 NMOS are copied by an equal Z+ stage. A 7.3 pF capacitor from pg to ng keeps the NMOS half
  in step above the floating-pair pole, and a 1250 um2 gate capacitor behind 5 kOhm on pg
  compensates the loop. The model bench (`runs/distributions.md` on commit 6410681, extracted
  sense core with the channel's bias) gives alpha 0.99990 to 1.00036 over the common-mode range,
  beta 1.00003 to 1.00004 and R_X 1.25 to 3.24 Ohm over the three corners.
- The X and Z+ PMOS cascodes share one gate, which sits one replica V_SG below a divider of one
  res_high_po_0p35 unit over five from VDD. The divider is loaded by the current that the gap
  between the regular-vt bias device and an lvt device drives through one more unit, so the X
  and Z+ PMOS get a sixth of VDD plus five sixths of that gap, less the replica's offset. At 1.62
  V the Z+ stack has 0.52 V, which is best split about evenly between the PMOS and its cascode at
  every corner, and at 1.98 V the PMOS needs the extra room to hold f_c at full scale when hot.
  The headroom row, which holds every DVCC device meant to saturate, the Z+ stack among them, to
  50 mV over vdsat, is met at the three corners (the table of results) and at four of the seven
  crossings (`runs/crossings.md`); the other three stand in `signoff/pending` with the devices
  that miss there.
- The filter DVCC has two nfet_01v8_lvt pairs on 60 uA tails, degenerated by 6.7 kOhm for a linear
  range of +/-0.4 V, into one PMOS mirror whose output is DRIVE. A Monticelli class-AB stage with
  a 45 uA floating pair drives OUT through 40 um2 output devices, and the Z- copies, drawn equal
  to them, reach CF through degenerated, cascoded mirrors. A 6 pF MIM capacitor from OUT into the
  source of the Y1 device compensates the follower. Seven 20 um MIM units sit on CF with no series
  resistor.
- The sense X loop crosses 0 dB at 1.96 to 3.48 MHz with 63.0 degrees or more, short of the 8 MHz
  that would keep it out of the channel's response (row `sense_crossing`, listed in
  `signoff/pending`). Its mirror pole near 7 MHz sets that crossing, and a faster mirror costs
  more offset than the specification leaves. The channel's f_c therefore comes from R C_eff and
  from this loop together, and the pg gate capacitor was sized on the schematic so that the three
  locked corners centre on the window. On the extracted core they give 1.329, 1.535 and 1.714 MHz
  at 18.75 mV, with a geometric mean of 1.518 MHz, 1.4% under the window's centre of 1.539 MHz,
  because the drawn OUT and pg nets add capacitance (`doc/failures.rst`). Over zero, mid-scale and
  full-scale input (row `bandwidth_levels`) the three corners span 1.297 to 1.735 MHz. The filter
  loop crosses at 16.0 to 27.8 MHz with 63.2 degrees or more and stays out of it.
- The offset row reads 1.68 to 1.78 mV over the three corners and both common modes (30 fixed-seed
  samples, extracted sense core, `runs/distributions.md` on commit 6410681), against the
  specification's 2.0 mV, with a sample sigma of 0.556 to 0.562 mV and a mean of +0.015 to +0.090
  mV. Over six sets of seeds at ff_hot it reads 1.486 to 2.158 mV and misses 2.0 mV in one set
  (set 3, whose sample sigma is 0.704 mV), and the six sets pooled (180 samples at each common
  mode) read 1.689 mV at 0.8 V and 1.676 mV at 1.1 V, where the circuit before the repair of the
  offset read 2.071 and 2.014 mV (`make offset-seeds` on commits 6410681 and 434b7d0,
  `runs/offset_seeds.md`). `make offset-budget` (schematic, ff_hot, 1.1 V common mode) puts 1 mV
  in series with each MOS gate and steps each poly resistor that carries current by 1%, and weighs
  each shift by the kit's mismatch sigma of that device. On commit ef323cf
  (`runs/offset_budget.md`) it gives 0.575 mV sigma, so 3 sigma near 1.73 mV. Of its variance,
  37.5% comes from the sense pairs, 32.8% from the filter's 40 um2 X devices and their Z- copies,
  whose idle current rises from 4.8 uA at ss_cold to 14.5 uA at ff_hot, 15.3% from the sense
  mirror and 1.4% from the 1.41 um wide resistors of the filter's Z- mirrors. With the bleeds
  cascoded, the mean of the same 30 samples moves by 0.013 to 0.019 mV between 0.8 and 1.1 V
  common mode at the three corners (`runs/distributions.md`), and that of the six sets pooled at
  ff_hot by 0.013 mV, where it moved by 0.119 mV on the circuit before (`runs/offset_seeds.md`).
  The DVCC model's bench makes the same sum over the DVCC MOS on the extracted core (next
  section).
- Pure R C from the kit's equations (block bench `passives`: the four R units, one MIM unit times
  seven, and 3.8 pF of load, node and compensation capacitance that does not follow the MIM
  corner, which is the filter cell's C_eff of 9.44 pF at tt less the array; schematic) gives 1.678
  MHz at tt, 1.403 MHz at ss_cold and 2.021 MHz at ff_hot. Over the seven crossings it runs from
  1.308 MHz (ff, 105 C, res and cap high) to 2.166 MHz (ss, -20 C, res and cap low), a spread of
  1.656 against the window's 1.672. The simulated figures at the crossings are in
  `runs/crossings.md`.
- The gain is referred to the REF pin: OUT - REF = 8 V_S. REF sinks the current of R_G and of R, 2
  V_S / R_G, which is 60 uA at full scale with the nominal R_G and 50 to 72 uA over the corners
  and crossings. A REF source of 50 Ohm therefore lifts OUT against the source's own 0.8 V by 2.5
  to 3.6 mV at full scale, from 105 C with res high to -20 C with res low, and a reading taken
  against the source rather than the pin carries that error.
- The 2 pF OUT load is a condition of every bandwidth figure.
- The sense loop is measured with REF held stiff, because through 50 Ohm REF closes a second,
  positive path through the REF gate. The filter loop is broken both at OUTFB and at DRIVE, and at
  OUTFB its return ratio stays under 0 dB, since the capacitor path through CF carries the
  follower above f_c.

## The DVCC model

`model/dvcc.py` is a behavioural model of the non-ideal DVCC and of the channel built from two
of them. Each DVCC has voltage tracking alpha, current tracking beta, R_X, R_Z, C_Z and C_Y at
its ports, an input offset, a Z current offset and a noise density, and its tracking over
frequency. The channel adds R, R_G, the MIM array and the OUT load, and the model gives the DC
gain (with the error that R_X, R_Z and the filter's CF node set), the cutoff, the offset and the
noise. The filter's Z- current offset refers to the input as R_G I_os.

The command bench `model` (`python3 -m model.bench`, in the channel's configuration) measures
every parameter at each corner in decks of its own, on the netlists that signoff hands it (the
extracted sense core and the bias and filter schematics), and writes them to
`model_parameters.json` in its run folder. On the sense cell, with the channel's bias: alpha with
the X stage unloaded at 0.8, 0.95 and 1.1 V common mode; beta, R_X and the Z+ current at X
currents of 0, 3 and 27 uA; R_Z at OUT - REF of 0, 0.15 and 0.3 V; C_Z, C_Y, the tracking over
frequency and the noise density from .noise. On the filter cell, held at CF: its X port over
frequency with OUT open, its R_Z at CF, the Z- current at zero input and its noise. The offset
and gain sigmas come from the kit's mismatch coefficients with each block's operating point:
every DVCC MOS gets a 1 mV gate step in turn, and its shift of offset and gain is weighed by the
kit's threshold sigma for its area, with the res_high_po sigma of R against R_G added. The same
command simulates the channel's DC gain and ac at that corner and prints the model's figures
beside them. It takes about a minute a corner.

On commit 6410681 (`make distributions`, which runs the bench at each locked corner), the model's
DC gain is 7.9643 to 7.9746 V/V against the channel's 7.9640 to 7.9734, a difference of 0.001 to
0.015% (row `model_gain`, at most 0.3%). Its cutoff is within 0.007 to 0.963% of the channel's
f3db with 2 pF on OUT (row `model_cutoff`, at most 5%), and was within 1.04% at 0, 2 and 4 pF on
commit 51f3461 (`make model-loads`, `runs/model_loads.md`, not rerun since). The model's offset,
|mean| + 3 sigma, is 1.672 to 1.735 mV against the 1.684 to 1.776 mV of the 30 transistor samples
of the same run, and its sigma 0.556 to 0.574 mV against the samples' 0.557 to 0.562 mV. The model
leaves out the bias cell's mismatch, the kit's geometric factors and the mismatch of the DVCCs'
own resistors (1.4% of the offset budget's variance at ff_hot). 100,000 draws a corner and common
mode put 0.033 to 0.052% of channels outside +/-2.0 mV and up to 0.016% outside the gain window
(`runs/distributions.md`, with `doc/distribution_offset.png` and `doc/distribution_gain.png`). The
same record ends with the parameters at each corner, which `doc/datasheet.rst` lists.

## Results

Each row of the specification's locked limits and of the project's own configuration is below,
with its worst figure over the corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C with res
and cap high, ff_hot at 1.98 V and 105 C with res and cap low) and 30 fixed-seed mismatch samples
where the row asks for them. The sense core is drawn (next section), and every row whose bench
holds it runs on its netlist as Magic extracts it, with wire capacitance and no wire resistance
(parasitics "c"), beside the bias and filter schematics with their estimated wire capacitors.
signoff's own table calls such a run "on the schematic", since two of its cells are; the Status
column below names the extracted core wherever the run's own netlists of that bench hold Magic's
extraction, which `scripts/results_table.py` reads from the run's folder. The rows bias_startup,
bias_startup_branch and filter_rejection do not hold the sense cell and are schematic figures.
Kind models checks neither the corners nor the netlists. For the run below, a script outside the
project read the head of each of its 499 run decks and command headers (process, res and cap
files, temperature, supply) and found each at its corner, found the mismatch samples switching
mismatch on with 30 seeds of their own in each of their 15 groups, and found the netlist
extracted by Magic in every deck of the 13 benches that hold the sense cell.
`tests/test_netlists.py` holds every cell to kit devices, the bias and filter cells to wire
estimates, and the drawn sense cell to no ideal element. The post scripts take their figures only
from the data files that the same run's deck wrote, and fail where a file is missing or garbled or
where a record ends before the deck's stop time. The command bench `headroom`
(`scripts/headroom.py`) simulates the whole channel at 0.8 and 1.1 V common mode, each at zero and
full-scale input, and holds every MOS of both DVCCs, found by reading the netlist, to 50 mV of
|vds| over |vdsat|. The devices meant for triode or off are listed with their reasons in that
script and left out, and an operating point whose bias outputs carry no current is refused. Rows
that are not met, and parts not built yet, stand in `signoff/pending`.

<!-- results: begin, written by scripts/results_table.py -->
Figures of `signoff run signoff/ironshunt.toml` on commit 4bfb21f052ea (2026-12-25, 13 min 5 s, verdict OPEN); every figure below says in its Status whether it comes from the schematic or from the extracted layout of a drawn cell, as the netlists of that run hold them, and whether the DVCC model made it. The full table, with the least and greatest value of each row, is `build/signoff/ironshunt/spec/table.md` after that run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| gain | at least 7.84, at most 8.16 | 7.964 | V/V | ff_hot | met on the extracted sense core, the rest on the schematic |
| offset | at least -2, at most 2 | 1.7762 | mV | ff_hot vcm=1.1, 3sigma of 30 samples | met on the extracted sense core, the rest on the schematic |
| offset_stretch | at least -1, at most 1 | 1.7762 | mV | ff_hot vcm=1.1, 3sigma of 30 samples | missed on the extracted sense core, the rest on the schematic (stretch) |
| bandwidth | at least 1.19, at most 1.99 | 1.3292 | MHz | ss_cold | met on the extracted sense core, the rest on the schematic |
| cmrr | at least 60 | 81.965 | dB | ss_cold sample 13 | met on the extracted sense core, the rest on the schematic |
| settling | at most 1 | 0.6007 | us | ss_cold | met on the extracted sense core, the rest on the schematic |
| power | at most 1.5 | 1.1734 | mW | tt | met on the extracted sense core, the rest on the schematic |
| model_gain | at most 0.3 | 0.0151 | % | tt | met by the DVCC model, from block benches on the extracted sense core, the rest on the schematic |
| noise | at most 60 | 27.377 | uV | ff_hot | met on the extracted sense core, the rest on the schematic (stretch) |
| function_tt | at most 2.75 | 0.1605 | mV | tt | met on the extracted sense core, the rest on the schematic |
| function | at most 2.75 | 0.1782 | mV | ff_hot | met on the extracted sense core, the rest on the schematic |
| startup | at most 20 | 11.167 | us | ss_cold | met on the extracted sense core, the rest on the schematic |
| pm_sense | at least 60 | 62.975 | deg | ss_cold | met on the extracted sense core, the rest on the schematic |
| pm_filter | at least 60 | 63.194 | deg | ff_hot | met on the extracted sense core, the rest on the schematic |
| model_gain_range | at least 7.84, at most 8.16 | 7.9643 | V/V | ff_hot | met by the DVCC model, from block benches on the extracted sense core, the rest on the schematic |
| model_cutoff | at most 5 | 0.963 | % | ff_hot | met by the DVCC model, from block benches on the extracted sense core, the rest on the schematic |
| gain_mismatch | at least 7.84, at most 8.16 | 7.8831 | V/V | ss_cold vcm=1.1, 3sigma of 30 samples | met on the extracted sense core, the rest on the schematic |
| bandwidth_levels | at least 1.19, at most 1.99 | 1.2974 | MHz | ss_cold vs=0 | met on the extracted sense core, the rest on the schematic |
| bias_startup | at most 20 | 1.7612 | us | ss_cold | met on the schematic |
| bias_startup_branch | at most 1 | 0.47542 | % | ff_hot | met on the schematic |
| overshoot | at most 1 | 0.4027 | % | ff_hot | met on the extracted sense core, the rest on the schematic |
| sense_crossing | at least 8 | 1.9633 | MHz | ff_hot | missed on the extracted sense core, the rest on the schematic |
| filter_crossing | at least 15 | 16.044 | MHz | ss_cold | met on the extracted sense core, the rest on the schematic |
| headroom | at least 50 | 53.83 | mV | ff_hot | met on the extracted sense core, the rest on the schematic |
| filter_rejection | at least 10 | 14.861 | dB | ff_hot | met on the schematic |
| z_resistance | at least 10 | 11.148 | MOhm | ss_cold | met on the extracted sense core, the rest on the schematic |
<!-- results: end -->

## Layout of the sense core

<img src="doc/ironshunt_sense_layout.png" alt="ironshunt_sense layout" width="360" align="right">

`layout/ironshunt_sense.tcl` draws ironshunt_sense in Magic from the kit's device generators
(the sky130::*_draw procedures) and writes `build/layout/ironshunt_sense.gds` (`make layout`).
Only the script and the picture beside this text are committed; `scripts/layout_png.py` writes
the picture from the GDS (`make layout-png`). Each unit sits in a row with its gate strip below
and its diffusion columns above. A metal1 riser takes each terminal onto a metal2 track of its
net in the channel beside the row, and the tracks of a net meet on a metal3 trunk in the
corridor at the left, where each port is labelled at the trunk's top. From the bottom:

- Row 0: R_G (two units) and R (four units) as one array of equal res_high_po units, 5.73 by
  42.86 um, with a dummy at each end, in the order D R G R R G R D, so that R_G and R share one
  centroid. Beside them are the two units of the pg lead resistor, the ten 0.35 by 42.86 um
  res_high_po units of the cascode biases (the divider and the gap resistor of the X and Z+
  cascodes, and r_q of the bleed cascodes) with a dummy at each end, and two MIM units of the pg
  to ng capacitor.
- Rows 1 to 4: the NMOS bias, then the tail cascodes, the X and Z+ sinks (ABBA, with dummies)
  and their cascodes, then the two tails as a checkerboard over two rows with dummies at the
  row ends.
- Rows 5 to 7: each input pair in a deep n-well of its own, with an inner p-well ring tied to
  the pair's common source. The pair's cascodes sit in row 5, and the pair itself is a
  common-centroid quad (ABBA over BAAB) with dummies at the row ends: Y1 and Y2 at the left, X
  and REF at the right.
- Rows 8 to 16, in one n-well with its ring: the PMOS bias with the other two MIM units, the
  mirror cascode bias and the pg gate capacitor, the bleeds (ABBA, then a checkerboard over two
  rows, with dummies), the X and Z+ PMOS cascodes and sources interdigitated with dummies, the
  four bleed cascodes at the end of the cascode row, and the mirror load and its cascodes
  interdigitated with dummies.

REF is a Kelvin connection: the REF ends of R_G and R meet on one metal2 track below row 0, the
REF trunk touches that track at one point, and the gate of the REF input device is taken from
that trunk. Substrate taps ring each NMOS and resistor group, n-well taps ring the PMOS group,
and tap strips inside the rows keep every diffusion within 15 um of a tap.

`signoff run signoff/ironshunt_sense.toml` (kind analog) on commit 6410681 gave SIGNOFF PASS:
zero DRC errors with the kit's KLayout deck and with Magic's full rules, an LVS match, and the
row core_gain on the extracted core at 7.980 to 7.991 V/V over the three corners and both ends
of the common-mode range (7.84 to 8.16), with the planted layout fault caught by LVS. The cell
is 213.94 by 697.5 um as Magic draws it, and signoff gives ironshunt_sense.area_um2 as 1.4918e5,
under the 0.15 mm2 aimed at.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project and must
see fail, in the run that the table of results names (all three of the channel's caught) and in the
sense core's run named above.

| Patch | Configuration | Slip | Caught by |
|---|---|---|---|
| startup_injector_open | the channel | the bias start-up injector left open | row startup at ss_cold |
| rg_half_open | the channel, rebuilt with `make layout` | the drawn R_G unit's REF end on a misspelt net, so R_G doubles | row function_tt (the gain falls to about 4) |
| r_unit_on_dummy_net | the sense core, rebuilt with `make layout` | a unit of R wired as a dummy, cutting the chain from OUT to REF | LVS |
| z_cascode_gate_on_out | the channel, rebuilt with `make layout` | the gate of the sense Z+ NMOS cascode on its own drain at OUT instead of vbnc, so the cascode no longer screens the Z+ sink | row model_gain_range: the model's gain falls to 7.735, 7.802 and 7.444 V/V at tt, ss_cold and ff_hot |

Under the last fault the model bench (`signoff sim signoff/ironshunt.toml model` on a copy of commit
6bd3c4d with the patch applied and the core redrawn) reads R_Z, as the mean conductance over the
gain's swing at 0.8 V common mode, at 0.40, 0.59 and 0.19 MOhm at tt, ss_cold and ff_hot, where the
product reads 27 to 38 MOhm, and the model's gain at 7.735, 7.802 and 7.444 V/V. The channel's own
gain falls to 7.861, 7.875 and 7.756 V/V. The model misses the transistors there by 0.9 to 4.0%,
because the faulty R_Z changes tenfold over the swing and the model takes it at three points.

## Set-up and use

The project needs these tools on PATH: ngspice, Magic, netgen, make, Python 3.11 or newer, the
SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. The
Python packages of `requirements.txt` (numpy, pytest and matplotlib) go into `build/venv` with
the first make target. Only the
last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | Sets up the Python environment and runs every bench of the whole channel once at the typical corner, the bias, headroom and row block benches included, with the 30 mismatch samples of the rows that ask for them, and prints the line that `signoff sim` gives each row (worst figure, unit and limit). It fails when a row is missed or a run fails, so it fails while a row stands in `signoff/pending`. |
| `make test` | Sets up the Python environment and runs the unit tests. |
| `make layout` | Draws the sense core in batch Magic from `layout/ironshunt_sense.tcl` into `build/layout/ironshunt_sense.gds`, and prints its unit count and size. |
| `make layout-png` | Writes `doc/ironshunt_sense_layout.png` from that GDS with KLayout's Python module. |
| `signoff run signoff/ironshunt_sense.toml` | Signs off the drawn sense core alone (kind analog): DRC with the kit's KLayout deck and Magic's rules, LVS, extraction, the row core_gain at every corner, and the planted layout fault. Needs `make layout` first. |
| `make signoff` | Runs `signoff run signoff/ironshunt.toml`, every row at every corner with mismatch and with the faults that signoff plants (the run time of the last run is in the table above), and keeps the commit and run time beside its report for `scripts/results_table.py`. |
| `signoff sim signoff/ironshunt.toml BENCH --corner tt --samples 0` | Runs one bench at one corner (tt, ss_cold or ff_hot, or a crossing with `runs/crossings.toml`) and prints each row that it feeds. Without `--samples 0` the rows with mismatch run their 30 samples. Each call empties `build/signoff/ironshunt.sim.BENCH` first. |
| `make offset-budget` | Writes copies of the cells with a source in series with every MOS gate and an ideal resistor, an ammeter and a voltage copy in series with every poly resistor, runs `runs/offset_budget.toml` at ff_hot outside CI, and prints the offset sigma and each device's share of it, from the kit's threshold and resistor mismatch, and writes every device's share to `runs/offset_budget.md`. |
| `make offset-seeds` | Runs the offset bench at ff_hot outside CI with the default seeds and five other sets (`--seed 1` to `5`), on HEAD and on each commit named in `SEED_COMMITS` (each in a worktree of its own), and writes the row's figure of every set, and of all of a commit's sets pooled at each common mode, to `runs/offset_seeds.md` with `scripts/offset_seeds.py`. |
| `make crossings` | Runs every channel bench, with the mismatch samples of its rows, and the shortest bench of each block outside CI at the seven crossings that the locked corners leave out (`runs/crossings.toml`), and writes each row as `signoff sim` judged it to `runs/crossings.md`. |
| `make distributions` | Runs the model bench and the offset bench's 30 mismatch samples at tt, ss_cold and ff_hot outside CI, draws 100,000 channels a corner and common mode from the model, and writes `runs/distributions.md` with `doc/distribution_offset.png` and `doc/distribution_gain.png`. It fails when the model misses a limit, after writing the record. |
| `make model-loads` | Runs the model bench with the channel's ac at 0, 2 and 4 pF on OUT (`runs/model_loads.toml`) at the three corners outside CI, and writes `runs/model_loads.md`. |
| `make datasheet-plots` | Runs the three benches of `runs/datasheet.toml` (gain and phase, the full-scale step, and the error over the shunt range at 0.8 and 1.1 V common mode) outside CI at tt, ss_cold and ff_hot without mismatch, on the extracted sense core with the bias and filter schematics, and draws `doc/datasheet_ac.png`, `doc/datasheet_step.png` and `doc/datasheet_error.png` with `scripts/datasheet_plots.py`. Each picture names the commit that it came from, and the target prints it. |

`.ci/run` runs `make test` and `make layout`, and then `signoff run` on each configuration in
`signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the cells, hand-written SPICE |
| layout/ | the Magic Tcl script that draws the sense core |
| benches/ | the channel's testbenches, and block testbenches in benches/blocks/ |
| scripts/ | the picture of the layout, the measurements that testbenches hand their data to (margin, crossing, settling, overshoot, staircase error, start-up), the headroom bench, the offset budget, and the writers of the table above, of `runs/crossings.md` and of `runs/offset_seeds.md` |
| signoff/ | the two configurations (the channel, and the drawn sense core), the locked limits of the channel and of each cell that is or will be drawn (sense, filter, bias), and the pending list |
| model/ | the DVCC model, its command bench, the long distributions and the table of load runs |
| runs/ | the configurations and records of the runs made outside CI (crossings, offset budget, datasheet curves, model loads, distributions, offset over sets of seeds) |
| tests/ | unit tests, and the faults that signoff plants in tests/faults/ |
| doc/ | the datasheet with its curves, the design review, the design failures and the picture of the layout |
