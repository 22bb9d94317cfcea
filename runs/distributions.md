# Offset and gain distributions on the DVCC model

Written by `make distributions` (model/distributions.py) on commit 641068141919, 2026-12-25, 100000 model samples a corner and common mode, seed 20261224, drawn in 1 s after the runs below.

The model's parameters and sensitivities come from `signoff sim signoff/ironshunt.toml model` at each corner (extracted sense core, bias and filter schematic): each DVCC device's threshold is drawn with the kit's Pelgrom sigma for its area and summed through the sensitivity that the block bench found, and the R to R_G ratio with the kit's res_high_po sigma. The transistor samples are the 30 fixed-seed mismatch samples of `signoff sim signoff/ironshunt.toml offset` at the same corner, on the same cells.

| Where | Figure | Mean | Sigma | abs(mean) + 3 sigma | Outside the limits, % |
|---|---|---|---|---|---|
| tt, 0.8 V | offset, model (mV) | -0.0152 | 0.5648 | 1.7096 | 0.0450 |
| tt, 0.8 V | offset, transistors, 30 samples (mV) | 0.0402 | 0.5585 | 1.7156 | 0.0000 |
| tt, 0.8 V | gain, model (V/V) | 7.9715 | 0.0269 | 8.0523 | 0.0000 |
| tt, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9701 | 0.0213 | 8.0340 | 0.0000 |
| tt, 1.1 V | offset, model (mV) | -0.0004 | 0.5648 | 1.6948 | 0.0460 |
| tt, 1.1 V | offset, transistors, 30 samples (mV) | 0.0546 | 0.5587 | 1.7307 | 0.0000 |
| tt, 1.1 V | gain, model (V/V) | 7.9746 | 0.0270 | 8.0555 | 0.0000 |
| tt, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9730 | 0.0213 | 8.0369 | 0.0000 |
| ss_cold, 0.8 V | offset, model (mV) | -0.0161 | 0.5563 | 1.6851 | 0.0340 |
| ss_cold, 0.8 V | offset, transistors, 30 samples (mV) | 0.0145 | 0.5565 | 1.6839 | 0.0000 |
| ss_cold, 0.8 V | gain, model (V/V) | 7.9684 | 0.0349 | 8.0732 | 0.0150 |
| ss_cold, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9673 | 0.0279 | 8.0511 | 0.0000 |
| ss_cold, 1.1 V | offset, model (mV) | 0.0027 | 0.5566 | 1.6724 | 0.0330 |
| ss_cold, 1.1 V | offset, transistors, 30 samples (mV) | 0.0333 | 0.5571 | 1.7046 | 0.0000 |
| ss_cold, 1.1 V | gain, model (V/V) | 7.9681 | 0.0350 | 8.0731 | 0.0160 |
| ss_cold, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9671 | 0.0280 | 8.0511 | 0.0000 |
| ff_hot, 0.8 V | offset, model (mV) | 0.0007 | 0.5736 | 1.7215 | 0.0520 |
| ff_hot, 0.8 V | offset, transistors, 30 samples (mV) | 0.0763 | 0.5622 | 1.7630 | 0.0000 |
| ff_hot, 0.8 V | gain, model (V/V) | 7.9642 | 0.0201 | 8.0246 | 0.0000 |
| ff_hot, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9641 | 0.0158 | 8.0115 | 0.0000 |
| ff_hot, 1.1 V | offset, model (mV) | 0.0140 | 0.5735 | 1.7346 | 0.0500 |
| ff_hot, 1.1 V | offset, transistors, 30 samples (mV) | 0.0896 | 0.5622 | 1.7762 | 0.0000 |
| ff_hot, 1.1 V | gain, model (V/V) | 7.9677 | 0.0202 | 8.0282 | 0.0000 |
| ff_hot, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9675 | 0.0158 | 8.0148 | 0.0000 |

The limits are the specification's: offset within +/-2.0 mV and gain within 7.84 to 8.16 V/V. The share outside is counted sample by sample; for the transistors it is the share of the 30.

No corner misses a limit on the model.

`doc/distribution_offset.png` shows the offset at ff_hot, 1.1 V, the worst place on the model.
`doc/distribution_gain.png` shows the gain at ss_cold, 1.1 V, the worst place on the model.

## The model's parameters

From the same `model_parameters.json` of each corner. The sense figures are at 0.8 V common mode where no common mode is named; the channel's DC gain and f3db are the transistor channel's, simulated by the model bench beside the block benches.

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sense alpha at 0.8 / 0.95 / 1.1 V |  | 0.99992 / 1.00023 / 1.00035 | 0.99995 / 1.00027 / 1.00026 | 0.99990 / 1.00023 / 1.00036 |
| Sense beta, 3 to 27 uA |  | 1.00003 | 1.00004 | 1.00004 |
| Sense R_X at 0 / 3 / 27 uA | Ohm | 1.44 / 1.49 / 1.25 | 2.14 / 2.12 / 1.56 | 3.24 / 3.16 / 1.69 |
| Sense R_Z at OUT - REF of 0 / 0.15 / 0.3 V | MOhm | 45.4 / 45.7 / 22.3 | 55.3 / 43.7 / 10.8 | 30.6 / 38.3 / 20.7 |
| Sense C_Z at OUT / C_Y at Y1 | fF | 369 / 2921 | 379 / 3032 | 362 / 2874 |
| Sense tracking -3 dB | MHz | 5.30 | 6.99 | 4.05 |
| Sense offset sigma, 1.1 V | mV | 0.466 | 0.486 | 0.449 |
| Sense noise, white / flicker corner | nV/rtHz / kHz | 16.38 / 2.3 | 15.14 / 2.2 | 18.38 / 2.3 |
| Filter alpha / beta at zero X current |  | 0.99806 / 0.99886 | 0.99885 / 0.99807 | 0.99801 / 0.99995 |
| Filter R_X at 0 / 3 / 27 uA | Ohm | 1186 / 1476 / 2115 | 1921 / 2360 / 2561 | 936 / 1080 / 1870 |
| Filter R_Z at CF of 0.8 / 1.1 V | MOhm | 5.54 / 3.98 | 6.54 / 4.09 | 5.10 / 4.11 |
| Filter Z- current at zero input / sigma | nA | -20.0 / 252 | -25.5 / 191 | -6.7 / 315 |
| Filter C_Z at CF (with the X node) / C_Y | fF | 1442 / 50 | 1610 / 51 | 1260 / 49 |
| Filter Z- noise, white / flicker corner | pA/rtHz / kHz | 5.93 / 45.9 | 4.28 / 40.7 | 8.10 / 48.8 |
| R / R_G | Ohm | 10001.7 / 1250.22 | 11126.9 / 1390.86 | 8938.4 / 1117.30 |
| MIM array | pF | 5.684 | 6.398 | 5.011 |
| Model DC gain, 0.8 / 1.1 V | V/V | 7.9715 / 7.9746 | 7.9685 / 7.9682 | 7.9643 / 7.9677 |
| Channel DC gain, 0.8 / 1.1 V | V/V | 7.9704 / 7.9734 | 7.9682 / 7.9681 | 7.9640 / 7.9675 |
| Model cutoff / channel f3db, 2 pF | MHz | 1.5347 / 1.5348 | 1.3202 / 1.3292 | 1.7307 / 1.7142 |
| Model offset, mean / sigma at 1.1 V | mV | -0.001 / 0.563 | 0.002 / 0.554 | 0.013 / 0.571 |
| Model input noise, 1 kHz to 1.59 MHz | uV | 23.2 | 20.9 | 26.5 |
| Model gain sigma | % | 0.337 | 0.438 | 0.252 |
