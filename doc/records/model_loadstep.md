# Model load steps

The fitted Verilog-A model of each corner on load steps between 0.1, 1 and 5 mA with edges from 100 ns to 10 us, from its operating point, with the TIA load, supplies and source impedances of benches/loadstep.sp. The undershoot is taken on the step up and the overshoot on the step back, and the settling time is from the start of the step up until VOUT stays within 1% of its level at the heavier load.

Made by `make records-model`, which fits the model at each corner with `signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.

Run: `make records-model` at commit 682090d on 2026-12-25.

| Corner | Load (mA) | Edge (us) | Undershoot (mV) | Overshoot (mV) | Settling (us) |
|---|---|---|---|---|---|
| tt | 0.1 to 1 | 0.1 | 118 | 82.3 | 0.16 |
| tt | 0.1 to 1 | 0.3 | 36.6 | 40.2 | 0.344 |
| tt | 0.1 to 1 | 1 | 14.4 | 16.2 | 0.3 |
| tt | 0.1 to 1 | 3 | 5.9 | 6.35 | within 1% throughout |
| tt | 0.1 to 1 | 10 | 2.02 | 2.07 | within 1% throughout |
| tt | 0.1 to 5 | 0.1 | 1.13e+03 | 254 | 0.248 |
| tt | 0.1 to 5 | 0.3 | 357 | 126 | 0.328 |
| tt | 0.1 to 5 | 1 | 57.2 | 56.7 | 1.01 |
| tt | 0.1 to 5 | 3 | 22.7 | 25.7 | 0.456 |
| tt | 0.1 to 5 | 10 | 8.86 | 9.75 | within 1% throughout |
| tt | 1 to 5 | 0.1 | 646 | 174 | 0.216 |
| tt | 1 to 5 | 0.3 | 108 | 70.3 | 0.33 |
| tt | 1 to 5 | 1 | 24.9 | 24.5 | 1.01 |
| tt | 1 to 5 | 3 | 8.74 | 8.76 | within 1% throughout |
| tt | 1 to 5 | 10 | 2.96 | 2.7 | within 1% throughout |
| ss_cold | 0.1 to 1 | 0.1 | 123 | 77.1 | 0.214 |
| ss_cold | 0.1 to 1 | 0.3 | 34.8 | 37.3 | 0.338 |
| ss_cold | 0.1 to 1 | 1 | 13.6 | 15 | 0.238 |
| ss_cold | 0.1 to 1 | 3 | 5.54 | 5.87 | within 1% throughout |
| ss_cold | 0.1 to 1 | 10 | 1.88 | 1.91 | within 1% throughout |
| ss_cold | 0.1 to 5 | 0.1 | 1.12e+03 | 229 | 0.265 |
| ss_cold | 0.1 to 5 | 0.3 | 336 | 116 | 0.325 |
| ss_cold | 0.1 to 5 | 1 | 55.5 | 52.6 | 1.01 |
| ss_cold | 0.1 to 5 | 3 | 21.5 | 23.9 | 0.402 |
| ss_cold | 0.1 to 5 | 10 | 8.36 | 9.03 | within 1% throughout |
| ss_cold | 1 to 5 | 0.1 | 594 | 159 | 0.223 |
| ss_cold | 1 to 5 | 0.3 | 104 | 65.1 | 0.328 |
| ss_cold | 1 to 5 | 1 | 23 | 22.6 | 0.975 |
| ss_cold | 1 to 5 | 3 | 8.02 | 8.06 | within 1% throughout |
| ss_cold | 1 to 5 | 10 | 2.51 | 2.48 | within 1% throughout |
| ff_hot | 0.1 to 1 | 0.1 | 111 | 89.4 | 0.181 |
| ff_hot | 0.1 to 1 | 0.3 | 39.9 | 44.8 | 0.355 |
| ff_hot | 0.1 to 1 | 1 | 16 | 18.2 | 0.397 |
| ff_hot | 0.1 to 1 | 3 | 6.66 | 7.2 | within 1% throughout |
| ff_hot | 0.1 to 1 | 10 | 2.32 | 2.35 | within 1% throughout |
| ff_hot | 0.1 to 5 | 0.1 | 1.14e+03 | 282 | 0.239 |
| ff_hot | 0.1 to 5 | 0.3 | 369 | 138 | 0.336 |
| ff_hot | 0.1 to 5 | 1 | 61 | 62.7 | 1.02 |
| ff_hot | 0.1 to 5 | 3 | 25 | 28.7 | 0.524 |
| ff_hot | 0.1 to 5 | 10 | 9.94 | 11 | within 1% throughout |
| ff_hot | 1 to 5 | 0.1 | 676 | 189 | 0.211 |
| ff_hot | 1 to 5 | 0.3 | 105 | 76 | 0.334 |
| ff_hot | 1 to 5 | 1 | 26.7 | 26.7 | 1.01 |
| ff_hot | 1 to 5 | 3 | 9.54 | 9.53 | within 1% throughout |
| ff_hot | 1 to 5 | 10 | 3.32 | 2.93 | within 1% throughout |

Every run finished.
