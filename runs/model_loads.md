# The model's cutoff against the channel's f3db at 0, 2 and 4 pF on OUT

Written by `make model-loads` from `signoff sim runs/model_loads.toml model_loads` on commit 51f346185ab9, 2026-12-24; the model from its block benches and the channel on transistors, both with the extracted sense core and the bias and filter schematics.

| Corner | OUT load (pF) | Model cutoff (MHz) | Channel f3db (MHz) | Difference (%) |
|---|---|---|---|---|
| tt | 0 | 1.8860 | 1.8882 | 0.114 |
| tt | 2 | 1.5393 | 1.5391 | 0.014 |
| tt | 4 | 1.2992 | 1.2974 | 0.140 |
| ss_cold | 0 | 1.6139 | 1.6298 | 0.972 |
| ss_cold | 2 | 1.3219 | 1.3310 | 0.686 |
| ss_cold | 4 | 1.1186 | 1.1244 | 0.516 |
| ff_hot | 0 | 2.1080 | 2.0864 | 1.036 |
| ff_hot | 2 | 1.7418 | 1.7243 | 1.015 |
| ff_hot | 4 | 1.4776 | 1.4645 | 0.899 |
