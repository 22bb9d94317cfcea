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
  REF -------|--Y2, ref          5k lead, 3.2p MIM                |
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

- The bias is a constant-gm beta multiplier with a res_high_po resistor. It gives 10.4 uA into
  each DVCC at tt, 7.8 uA at ss_cold and 14.8 uA at ff_hot, and every current inside the DVCCs
  follows it.
- Both DVCCs have nfet_01v8_lvt pairs with PMOS current-mirror loads and a Monticelli class-AB
  X stage. The sense pairs have their bodies on their tails, cascodes that ride on the tails,
  and bleeding sources that keep most of the pair current out of the mirror. The filter pairs
  are degenerated for a linear range of +/-0.4 V.
- The sense DVCC's Z+ PMOS copy is drawn 0.65% wider than its X device, to return the 0.5% of
  gain that its X loop loses at ss_cold. R_X at the XS port is 2.5 to 5.1 Ohm (block bench `sense_dc`,
  schematic, ideal 10 uA bias), above the 3 Ohm of the gain budget, with the gain rows met.
- The sense X loop closes near 2.4 MHz at tt and acts as a second pole of the channel, so f_c
  comes from the simulated response of the whole channel. The MIM array (four 20 um units,
  3.2 pF) sits behind a 5 kOhm lead resistor and was sized for that. The 2 pF OUT load is a
  condition of every bandwidth figure.
- The sense loop is measured with REF held stiff, because through 50 Ohm REF closes a second,
  positive path through the REF gate. The filter loop is broken both at OUTFB and at DRIVE.

## Results

Each row of the specification's locked limits and of the project's own configuration is below,
with its worst figure over the corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C with
res and cap high, ff_hot at 1.98 V and 105 C with res and cap low) and 30 fixed-seed mismatch
samples where the row asks for them. Nothing is drawn yet, so every figure comes from the
transistor schematic with estimated wire capacitors. Kind models checks neither the corners
nor the netlists. For the run below, the head of every bench's run deck was read at each corner
(process, res and cap files, temperature, supply), and the mismatch samples were seen to switch
mismatch on with a seed of their own. `tests/test_netlists.py` holds every cell to kit devices
and wire estimates. The post scripts take their figures only from the data files that the same
run's deck wrote, and fail where a file is missing or garbled or where a record ends before the
deck's stop time. The command bench `headroom` (`scripts/headroom.py`) simulates the whole channel
at 0.8 and 1.1 V common mode, each at zero and full-scale input, and holds every MOS of both DVCCs,
found by reading the netlist, to 50 mV of |vds| over |vdsat|. The devices meant for triode or off
are listed with their reasons in that script and left out, and an operating point whose bias
outputs carry no current is refused. Rows that are not met, and parts not built yet, stand in
`signoff/pending`.

<!-- results: begin, written by scripts/results_table.py -->
Figures of `signoff run signoff/ironshunt.toml` (2026-12-24, verdict OPEN); every figure below says in its Status whether it comes from the schematic or an extracted layout.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| gain | at least 7.84, at most 8.16 | 7.9598 | V/V | ss_cold | met on the schematic |
| offset | at least -2, at most 2 | 1.7882 | mV | ss_cold vcm=1.1, 3sigma of 30 samples | met on the schematic |
| offset_stretch | at least -1, at most 1 | 1.7882 | mV | ss_cold vcm=1.1, 3sigma of 30 samples | missed on the schematic (stretch) |
| bandwidth | at least 1.19, at most 1.99 | 1.478 | MHz | ss_cold | met on the schematic |
| cmrr | at least 60 | 68.93 | dB | ss_cold sample 12 | met on the schematic |
| settling | at most 1 | 0.5896 | us | ss_cold | met on the schematic |
| power | at most 1.5 | 0.79472 | mW | tt | met on the schematic |
| model_gain | at most 0.3 | none | % | - | not measured |
| noise | at most 60 | 34.024 | uV | ff_hot | met on the schematic (stretch) |
| function_tt | at most 2.75 | 0.24 | mV | tt | met on the schematic |
| function | at most 2.75 | 0.24 | mV | tt | met on the schematic |
| startup | at most 20 | 7.1846 | us | ss_cold | met on the schematic |
| pm_sense | at least 60 | 63.372 | deg | ff_hot | met on the schematic |
| pm_filter | at least 60 | 61.542 | deg | ff_hot | met on the schematic |
| gain_mismatch | at least 7.84, at most 8.16 | 7.8739 | V/V | ss_cold vcm=1.1, 3sigma of 30 samples | met on the schematic |
| bias_startup | at most 20 | 1.7612 | us | ss_cold | met on the schematic |
| bias_startup_branch | at most 1 | 0.47542 | % | ff_hot | met on the schematic |
<!-- results: end -->

## Set-up and use

The project needs these tools on PATH: ngspice, Magic, netgen, make, Python 3.11 or newer, the
SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. Only the
last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | Sets up the Python environment and runs every bench of the whole channel once at the typical corner, the bias bench and the headroom bench included, printing the line that `signoff sim` gives each row (worst figure, unit and limit). Rows with mismatch samples are left out, so the offset bench prints its figures instead. It fails when a row is missed or a run fails. |
| `make test` | Sets up the Python environment and runs the unit tests. |
| `make signoff` | Runs `signoff run signoff/ironshunt.toml`, every row at every corner with mismatch and with the faults that signoff plants (about 2 minutes on 8 cores), and keeps the commit and run time beside its report for `scripts/results_table.py`. |
| `signoff sim signoff/ironshunt.toml BENCH --corner tt --samples 0` | Runs one bench at one corner (tt, ss_cold or ff_hot, or a crossing with `runs/crossings.toml`) and prints each row that it feeds. Without `--samples 0` the rows with mismatch run their 30 samples. Each call empties `build/signoff/ironshunt.sim.BENCH` first. |
| `make crossings` | Runs every channel bench, with the mismatch samples of its rows, and the shortest bench of each block outside CI at the seven crossings that the locked corners leave out (`runs/crossings.toml`), and writes each row as `signoff sim` judged it to `runs/crossings.md`. |

`.ci/run` runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the cells, hand-written SPICE |
| benches/ | the channel's testbenches, and block testbenches in benches/blocks/ |
| scripts/ | the measurements that testbenches hand their data to (margin, crossing, settling, overshoot, staircase error, start-up), the headroom bench, and the writers of the table above and of `runs/crossings.md` |
| signoff/ | the configuration, its locked limits and the pending list |
| tests/ | unit tests, and the faults that signoff plants in tests/faults/ |
| doc/ | the design review and the design failures |
