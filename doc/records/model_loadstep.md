# Model load steps

The fitted Verilog-A model of each corner on load steps between 0.1, 1 and 5 mA with edges from 100 ns to 10 us, from its operating point, with the TIA load, supplies and source impedances of benches/loadstep.sp. The undershoot is taken on the step up and the overshoot on the step back, and the settling time is from the start of the step up until VOUT stays within 1% of its level at the heavier load.

Made by `make records-model`, which fits the model at each corner with `signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.

| Corner | Load (mA) | Edge (us) | Undershoot (mV) | Overshoot (mV) | Settling (us) |
|---|---|---|---|---|---|
| tt | 0.1 to 1 | 0.1 | 70.2 | 89.1 | 0.273 |
| tt | 0.1 to 1 | 0.3 | 39 | 46.3 | 0.381 |
| tt | 0.1 to 1 | 1 | 16.2 | 18.9 | 0.471 |
| tt | 0.1 to 1 | 3 | 6.83 | 7.51 | within 1% throughout |
| tt | 0.1 to 1 | 10 | 2.39 | 2.47 | within 1% throughout |
| tt | 0.1 to 5 | 0.1 | 226 | 267 | 0.257 |
| tt | 0.1 to 5 | 0.3 | 134 | 141 | 0.36 |
| tt | 0.1 to 5 | 1 | 55.6 | 65 | 1.02 |
| tt | 0.1 to 5 | 3 | 25.2 | 29.8 | 0.665 |
| tt | 0.1 to 5 | 10 | 10.2 | 11.5 | within 1% throughout |
| tt | 1 to 5 | 0.1 | 186 | 191 | 0.209 |
| tt | 1 to 5 | 0.3 | 81.7 | 82.3 | 0.351 |
| tt | 1 to 5 | 1 | 28.6 | 29.3 | 1.02 |
| tt | 1 to 5 | 3 | 10.4 | 10.5 | within 1% throughout |
| tt | 1 to 5 | 10 | 3.31 | 3.26 | within 1% throughout |
| ss_cold | 0.1 to 1 | 0.1 | 65.8 | 82.9 | 0.263 |
| ss_cold | 0.1 to 1 | 0.3 | 36 | 43 | 0.371 |
| ss_cold | 0.1 to 1 | 1 | 15.2 | 17.5 | 0.391 |
| ss_cold | 0.1 to 1 | 3 | 6.38 | 6.97 | within 1% throughout |
| ss_cold | 0.1 to 1 | 10 | 2.21 | 2.29 | within 1% throughout |
| ss_cold | 0.1 to 5 | 0.1 | 198 | 238 | 0.265 |
| ss_cold | 0.1 to 5 | 0.3 | 122 | 130 | 0.362 |
| ss_cold | 0.1 to 5 | 1 | 51 | 60.2 | 1.02 |
| ss_cold | 0.1 to 5 | 3 | 23.4 | 27.7 | 0.597 |
| ss_cold | 0.1 to 5 | 10 | 9.52 | 10.6 | within 1% throughout |
| ss_cold | 1 to 5 | 0.1 | 167 | 171 | 0.213 |
| ss_cold | 1 to 5 | 0.3 | 74.6 | 76 | 0.35 |
| ss_cold | 1 to 5 | 1 | 26.2 | 26.9 | 1.01 |
| ss_cold | 1 to 5 | 3 | 9.54 | 9.7 | within 1% throughout |
| ss_cold | 1 to 5 | 10 | 3.01 | 3 | within 1% throughout |
| ff_hot | 0.1 to 1 | 0.1 | 74 | 96.2 | 0.294 |
| ff_hot | 0.1 to 1 | 0.3 | 43.5 | 51.2 | 0.396 |
| ff_hot | 0.1 to 1 | 1 | 18.2 | 21.2 | 0.576 |
| ff_hot | 0.1 to 1 | 3 | 7.76 | 8.5 | within 1% throughout |
| ff_hot | 0.1 to 1 | 10 | 2.76 | 2.81 | within 1% throughout |
| ff_hot | 0.1 to 5 | 0.1 | 245 | 295 | 0.262 |
| ff_hot | 0.1 to 5 | 0.3 | 148 | 155 | 0.364 |
| ff_hot | 0.1 to 5 | 1 | 61.8 | 71.6 | 1.02 |
| ff_hot | 0.1 to 5 | 3 | 28.1 | 33.1 | 0.735 |
| ff_hot | 0.1 to 5 | 10 | 11.5 | 12.9 | within 1% throughout |
| ff_hot | 1 to 5 | 0.1 | 199 | 206 | 0.214 |
| ff_hot | 1 to 5 | 0.3 | 87.5 | 88.8 | 0.354 |
| ff_hot | 1 to 5 | 1 | 31 | 31.8 | 1.02 |
| ff_hot | 1 to 5 | 3 | 11.4 | 11.4 | within 1% throughout |
| ff_hot | 1 to 5 | 10 | 3.67 | 3.52 | within 1% throughout |

Every run finished.
