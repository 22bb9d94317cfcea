# Offset and gain distributions on the DVCC model

Written by `make distributions` (model/distributions.py) on commit 443fcc910957, 2026-12-25, 100000 model samples a corner and common mode, seed 20261224, drawn in 1 s after the runs below.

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
