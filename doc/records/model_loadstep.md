# Model load steps

The fitted Verilog-A model of each corner on load steps between 0.1, 1 and 5 mA with edges from 100 ns to 10 us, from its operating point, with the TIA load, supplies and source impedances of benches/loadstep.sp. The undershoot is taken on the step up and the overshoot on the step back, and the settling time is from the start of the step up until VOUT stays within 1% of its level at the heavier load.

Made by `make records-model`, which fits the model at each corner with `signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.

Run: `make records-model` at commit eecafa7 on 2026-12-25.

| Corner | Load (mA) | Edge (us) | Undershoot (mV) | Overshoot (mV) | Settling (us) |
|---|---|---|---|---|---|
| tt | 0.1 to 1 | 0.1 | 144 | 82.3 | 0.227 |
| tt | 0.1 to 1 | 0.3 | 42.9 | 40.2 | 0.336 |
| tt | 0.1 to 1 | 1 | 15.4 | 16.2 | 0.284 |
| tt | 0.1 to 1 | 3 | 6.03 | 6.35 | within 1% throughout |
| tt | 0.1 to 1 | 10 | 2.03 | 2.07 | within 1% throughout |
| tt | 0.1 to 5 | 0.1 | 1.13e+03 | 254 | 0.248 |
| tt | 0.1 to 5 | 0.3 | 350 | 126 | 0.356 |
| tt | 0.1 to 5 | 1 | 69.9 | 56.7 | 1.01 |
| tt | 0.1 to 5 | 3 | 25.3 | 25.7 | 0.427 |
| tt | 0.1 to 5 | 10 | 9.21 | 9.75 | within 1% throughout |
| tt | 1 to 5 | 0.1 | 630 | 174 | 0.214 |
| tt | 1 to 5 | 0.3 | 120 | 70.3 | 0.325 |
| tt | 1 to 5 | 1 | 27 | 24.5 | 1.01 |
| tt | 1 to 5 | 3 | 8.89 | 8.76 | within 1% throughout |
| tt | 1 to 5 | 10 | 2.96 | 2.7 | within 1% throughout |
| ss_cold | 0.1 to 1 | 0.1 | 143 | 77.1 | 0.229 |
| ss_cold | 0.1 to 1 | 0.3 | 41.8 | 37.3 | 0.332 |
| ss_cold | 0.1 to 1 | 1 | 14.7 | 15 | 0.235 |
| ss_cold | 0.1 to 1 | 3 | 5.7 | 5.87 | within 1% throughout |
| ss_cold | 0.1 to 1 | 10 | 1.9 | 1.91 | within 1% throughout |
| ss_cold | 0.1 to 5 | 0.1 | 1.12e+03 | 229 | 0.264 |
| ss_cold | 0.1 to 5 | 0.3 | 331 | 116 | 0.356 |
| ss_cold | 0.1 to 5 | 1 | 68.7 | 52.6 | 1.01 |
| ss_cold | 0.1 to 5 | 3 | 24.4 | 23.9 | 0.371 |
| ss_cold | 0.1 to 5 | 10 | 8.76 | 9.03 | within 1% throughout |
| ss_cold | 1 to 5 | 0.1 | 581 | 159 | 0.221 |
| ss_cold | 1 to 5 | 0.3 | 113 | 65.2 | 0.324 |
| ss_cold | 1 to 5 | 1 | 25.2 | 22.6 | 0.965 |
| ss_cold | 1 to 5 | 3 | 8.2 | 8.06 | within 1% throughout |
| ss_cold | 1 to 5 | 10 | 2.51 | 2.48 | within 1% throughout |
| ff_hot | 0.1 to 1 | 0.1 | 142 | 89.4 | 0.197 |
| ff_hot | 0.1 to 1 | 0.3 | 45.2 | 44.8 | 0.341 |
| ff_hot | 0.1 to 1 | 1 | 16.8 | 18.2 | 0.373 |
| ff_hot | 0.1 to 1 | 3 | 6.76 | 7.2 | within 1% throughout |
| ff_hot | 0.1 to 1 | 10 | 2.33 | 2.35 | within 1% throughout |
| ff_hot | 0.1 to 5 | 0.1 | 1.13e+03 | 282 | 0.238 |
| ff_hot | 0.1 to 5 | 0.3 | 360 | 138 | 0.327 |
| ff_hot | 0.1 to 5 | 1 | 72.1 | 62.7 | 1.02 |
| ff_hot | 0.1 to 5 | 3 | 27.2 | 28.7 | 0.499 |
| ff_hot | 0.1 to 5 | 10 | 10.2 | 11 | within 1% throughout |
| ff_hot | 1 to 5 | 0.1 | 658 | 189 | 0.209 |
| ff_hot | 1 to 5 | 0.3 | 119 | 76 | 0.328 |
| ff_hot | 1 to 5 | 1 | 28.4 | 26.7 | 1.01 |
| ff_hot | 1 to 5 | 3 | 9.64 | 9.53 | within 1% throughout |
| ff_hot | 1 to 5 | 10 | 3.32 | 2.93 | within 1% throughout |

Every run finished.
