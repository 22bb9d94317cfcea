# Offset and gain distributions on the DVCC model

Written by `make distributions` (model/distributions.py) on commit adf38d31a2d2, 2026-12-24, 100000 model samples a corner and common mode, seed 20261224, drawn in 1 s after the runs below.

The model's parameters and sensitivities come from `signoff sim signoff/ironshunt.toml model` at each corner (extracted sense core, bias and filter schematic): each DVCC device's threshold is drawn with the kit's Pelgrom sigma for its area and summed through the sensitivity that the block bench found, and the R to R_G ratio with the kit's res_high_po sigma. The transistor samples are the 30 fixed-seed mismatch samples of `signoff sim signoff/ironshunt.toml offset` at the same corner, on the same cells.

| Where | Figure | Mean | Sigma | abs(mean) + 3 sigma | Outside the limits, % |
|---|---|---|---|---|---|
| tt, 0.8 V | offset, model (mV) | -0.0186 | 0.5634 | 1.7089 | 0.0340 |
| tt, 0.8 V | offset, transistors, 30 samples (mV) | 0.1497 | 0.4573 | 1.5216 | 0.0000 |
| tt, 0.8 V | gain, model (V/V) | 7.9698 | 0.0276 | 8.0525 | 0.0000 |
| tt, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9705 | 0.0271 | 8.0518 | 0.0000 |
| tt, 1.1 V | offset, model (mV) | 0.1094 | 0.5638 | 1.8008 | 0.0490 |
| tt, 1.1 V | offset, transistors, 30 samples (mV) | 0.2767 | 0.4580 | 1.6508 | 0.0000 |
| tt, 1.1 V | gain, model (V/V) | 7.9722 | 0.0277 | 8.0554 | 0.0000 |
| tt, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9731 | 0.0274 | 8.0552 | 0.0000 |
| ss_cold, 0.8 V | offset, model (mV) | -0.0196 | 0.5556 | 1.6864 | 0.0250 |
| ss_cold, 0.8 V | offset, transistors, 30 samples (mV) | 0.1074 | 0.4529 | 1.4662 | 0.0000 |
| ss_cold, 0.8 V | gain, model (V/V) | 7.9665 | 0.0355 | 8.0731 | 0.0200 |
| ss_cold, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9683 | 0.0349 | 8.0731 | 0.0000 |
| ss_cold, 1.1 V | offset, model (mV) | 0.1256 | 0.5565 | 1.7950 | 0.0470 |
| ss_cold, 1.1 V | offset, transistors, 30 samples (mV) | 0.2506 | 0.4546 | 1.6145 | 0.0000 |
| ss_cold, 1.1 V | gain, model (V/V) | 7.9638 | 0.0358 | 8.0712 | 0.0300 |
| ss_cold, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9664 | 0.0353 | 8.0724 | 0.0000 |
| ff_hot, 0.8 V | offset, model (mV) | -0.0057 | 0.5719 | 1.7215 | 0.0470 |
| ff_hot, 0.8 V | offset, transistors, 30 samples (mV) | 0.2128 | 0.4920 | 1.6886 | 0.0000 |
| ff_hot, 0.8 V | gain, model (V/V) | 7.9635 | 0.0210 | 8.0265 | 0.0000 |
| ff_hot, 0.8 V | gain, transistors, 30 samples (V/V) | 7.9652 | 0.0207 | 8.0272 | 0.0000 |
| ff_hot, 1.1 V | offset, model (mV) | 0.1139 | 0.5721 | 1.8302 | 0.0640 |
| ff_hot, 1.1 V | offset, transistors, 30 samples (mV) | 0.3323 | 0.4921 | 1.8087 | 0.0000 |
| ff_hot, 1.1 V | gain, model (V/V) | 7.9668 | 0.0211 | 8.0299 | 0.0000 |
| ff_hot, 1.1 V | gain, transistors, 30 samples (V/V) | 7.9687 | 0.0208 | 8.0312 | 0.0000 |

The limits are the specification's: offset within +/-2.0 mV and gain within 7.84 to 8.16 V/V. The share outside is counted sample by sample; for the transistors it is the share of the 30.

No corner misses a limit on the model.

`doc/distribution_offset.png` shows the offset at ff_hot, 1.1 V, the worst place on the model.
`doc/distribution_gain.png` shows the gain at ss_cold, 1.1 V, the worst place on the model.
