# Offset and gain distributions on the DVCC model

Written by `make distributions` (model/distributions.py) on commit f686c0a32a93, 2026-12-25, 100000 model samples a corner and common mode, seed 20261224, drawn in 1 s after the runs below.

The model's parameters and sensitivities come from `signoff sim signoff/ironshunt.toml model` at each corner (extracted sense core, bias and filter schematic): each DVCC device's threshold is drawn with the kit's Pelgrom sigma for its area and summed through the sensitivity that the block bench found, and the R to R_G ratio with the kit's res_high_po sigma. The transistor samples are the 30 fixed-seed mismatch samples of `signoff sim signoff/ironshunt.toml offset` at the same corner, on the same cells.

| Where | Figure | Mean | Sigma | abs(mean) + 3 sigma | Outside the limits, % |
|---|---|---|---|---|---|
| tt, 0.8 V | offset, model (mV) | -0.0161 | 0.5611 | 1.6995 | 0.0350 |
| tt, 0.8 V | offset, transistors, 30 samples (mV) | -0.2886 | 0.6238 | 2.1600 | 0.0000 |
| tt, 0.8 V | gain, model (V/V) | 7.9697 | 0.0275 | 8.0523 | 0.0000 |
| tt, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9583 | 0.0190 | 8.0152 | 0.0000 |
| tt, 1.1 V | offset, model (mV) | 0.1119 | 0.5615 | 1.7964 | 0.0420 |
| tt, 1.1 V | offset, transistors, 30 samples (mV) | -0.1620 | 0.6243 | 2.0350 | 0.0000 |
| tt, 1.1 V | gain, model (V/V) | 7.9721 | 0.0277 | 8.0551 | 0.0000 |
| tt, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9606 | 0.0192 | 8.0180 | 0.0000 |
| ss_cold, 0.8 V | offset, model (mV) | -0.0170 | 0.5533 | 1.6770 | 0.0320 |
| ss_cold, 0.8 V | offset, transistors, 30 samples (mV) | -0.2845 | 0.6105 | 2.1159 | 0.0000 |
| ss_cold, 0.8 V | gain, model (V/V) | 7.9666 | 0.0358 | 8.0741 | 0.0190 |
| ss_cold, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9525 | 0.0258 | 8.0299 | 0.0000 |
| ss_cold, 1.1 V | offset, model (mV) | 0.1282 | 0.5543 | 1.7910 | 0.0340 |
| ss_cold, 1.1 V | offset, transistors, 30 samples (mV) | -0.1420 | 0.6115 | 1.9764 | 0.0000 |
| ss_cold, 1.1 V | gain, model (V/V) | 7.9638 | 0.0361 | 8.0722 | 0.0240 |
| ss_cold, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9501 | 0.0261 | 8.0283 | 0.0000 |
| ff_hot, 0.8 V | offset, model (mV) | -0.0037 | 0.5695 | 1.7123 | 0.0380 |
| ff_hot, 0.8 V | offset, transistors, 30 samples (mV) | -0.2926 | 0.6655 | 2.2892 | 0.0000 |
| ff_hot, 0.8 V | gain, model (V/V) | 7.9631 | 0.0205 | 8.0245 | 0.0000 |
| ff_hot, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9561 | 0.0137 | 7.9972 | 0.0000 |
| ff_hot, 1.1 V | offset, model (mV) | 0.1159 | 0.5697 | 1.8251 | 0.0490 |
| ff_hot, 1.1 V | offset, transistors, 30 samples (mV) | -0.1732 | 0.6656 | 2.1701 | 0.0000 |
| ff_hot, 1.1 V | gain, model (V/V) | 7.9663 | 0.0206 | 8.0280 | 0.0000 |
| ff_hot, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9593 | 0.0138 | 8.0007 | 0.0000 |

The limits are the specification's: offset within +/-2.0 mV and gain within 7.84 to 8.16 V/V. The share outside is counted sample by sample; for the transistors it is the share of the 30.

No corner misses a limit on the model.

`doc/distribution_offset.png` shows the offset at ff_hot, 1.1 V, the worst place on the model.
`doc/distribution_gain.png` shows the gain at ss_cold, 1.1 V, the worst place on the model.

## The model's parameters

From the same `model_parameters.json` of each corner. The sense figures are at 0.8 V common mode where no common mode is named; the channel's DC gain and f3db are the transistor channel's, simulated by the model bench beside the block benches.

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sense alpha at 0.8 / 0.95 / 1.1 V |  | 0.99971 / 1.00001 / 1.00006 | 0.99971 / 0.99997 / 0.99974 | 0.99971 / 1.00004 / 1.00015 |
| Sense beta, 3 to 27 uA |  | 1.00003 | 1.00004 | 1.00004 |
| Sense R_X at 0 / 3 / 27 uA | Ohm | 1.45 / 1.50 / 1.21 | 2.17 / 2.13 / 1.51 | 3.11 / 3.03 / 1.62 |
| Sense R_Z at OUT - REF of 0 / 0.15 / 0.3 V | MOhm | 42.6 / 42.9 / 21.6 | 51.7 / 41.6 / 10.6 | 29.1 / 35.9 / 20.0 |
| Sense C_Z at OUT / C_Y at Y1 | fF | 359 / 2929 | 369 / 3031 | 352 / 2898 |
| Sense tracking -3 dB | MHz | 5.35 | 7.07 | 4.06 |
| Sense offset sigma, 1.1 V | mV | 0.465 | 0.486 | 0.449 |
| Sense noise, white / flicker corner | nV/rtHz / kHz | 16.42 / 2.3 | 15.18 / 2.3 | 18.41 / 2.4 |
| Filter alpha / beta at zero X current |  | 0.99806 / 0.99857 | 0.99885 / 0.99786 | 0.99801 / 0.99980 |
| Filter R_X at 0 / 3 / 27 uA | Ohm | 1186 / 1476 / 2115 | 1921 / 2360 / 2561 | 936 / 1080 / 1870 |
| Filter R_Z at CF of 0.8 / 1.1 V | MOhm | 5.51 / 3.95 | 6.52 / 4.07 | 5.05 / 4.06 |
| Filter Z- current at zero input / sigma | nA | -19.7 / 250 | -25.5 / 190 | -5.5 / 313 |
| Filter C_Z at CF (with the X node) / C_Y | fF | 1441 / 50 | 1609 / 51 | 1260 / 49 |
| Filter Z- noise, white / flicker corner | pA/rtHz / kHz | 5.89 / 45.9 | 4.27 / 40.6 | 8.04 / 48.8 |
| R / R_G | Ohm | 10001.7 / 1250.22 | 11126.9 / 1390.86 | 8938.4 / 1117.30 |
| MIM array | pF | 5.684 | 6.398 | 5.011 |
| Model DC gain, 0.8 / 1.1 V | V/V | 7.9697 / 7.9721 | 7.9665 / 7.9638 | 7.9631 / 7.9663 |
| Channel DC gain, 0.8 / 1.1 V | V/V | 7.9688 / 7.9711 | 7.9666 / 7.9641 | 7.9630 / 7.9662 |
| Model cutoff / channel f3db, 2 pF | MHz | 1.5348 / 1.5346 | 1.3195 / 1.3283 | 1.7322 / 1.7153 |
| Model offset, mean / sigma at 1.1 V | mV | 0.111 / 0.561 | 0.127 / 0.554 | 0.115 / 0.570 |
| Model input noise, 1 kHz to 1.59 MHz | uV | 23.2 | 20.9 | 26.5 |
| Model gain sigma | % | 0.347 | 0.454 | 0.258 |
