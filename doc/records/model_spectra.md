# Model rejection and noise spectra

The fitted Verilog-A model of each corner at 0.1, 1 and 5 mA, from 1 Hz to 100 MHz at ten points a decade, with VIN at the corner's own level. Rejection is VIN's ripple over VOUT's. The noise is VOUT's, with the bench resistors noiseless, and holds the amplifier's input noise and the divider's thermal noise only.

Made by `make records-model`, which fits the model at each corner with `signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.

Run: `make records-model` at commit eecafa7 on 2026-12-25.

## Supply rejection (dB)

| Corner | Load (mA) | 1 Hz | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 71.5 | 71.5 | 71.5 | 71.5 | 71.4 | 55.9 | 17.7 | 9.0 | 37.1 |
| tt | 1 | 75.2 | 75.2 | 75.2 | 75.2 | 75.1 | 56.7 | 17.9 | 1.4 | 23.4 |
| tt | 5 | 80.4 | 80.4 | 80.4 | 80.4 | 79.7 | 57.0 | 18.1 | -4.7 | 15.0 |
| ss_cold | 0.1 | 71.2 | 71.2 | 71.2 | 71.2 | 71.2 | 52.4 | 14.9 | 9.5 | 37.1 |
| ss_cold | 1 | 74.7 | 74.7 | 74.7 | 74.7 | 74.6 | 52.7 | 15.0 | 1.3 | 23.4 |
| ss_cold | 5 | 79.5 | 79.5 | 79.5 | 79.5 | 78.3 | 52.7 | 15.0 | -4.8 | 14.9 |
| ff_hot | 0.1 | 69.6 | 69.6 | 69.6 | 69.6 | 69.9 | 62.0 | 20.2 | 8.5 | 37.7 |
| ff_hot | 1 | 73.9 | 73.9 | 73.9 | 73.9 | 73.9 | 60.2 | 20.5 | 1.2 | 23.6 |
| ff_hot | 5 | 79.1 | 79.1 | 79.1 | 79.1 | 78.1 | 59.2 | 20.9 | -4.7 | 15.1 |

## Output noise (nV/rtHz)

| Corner | Load (mA) | 1 Hz | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 8.83e+03 | 2.79e+03 | 884 | 283 | 99.5 | 54.8 | 45.2 | 5.58 | 0.0393 |
| tt | 1 | 8.83e+03 | 2.79e+03 | 884 | 283 | 99.5 | 54.4 | 46.3 | 13 | 0.144 |
| tt | 5 | 8.83e+03 | 2.79e+03 | 884 | 283 | 99.5 | 54.1 | 47.3 | 26.3 | 0.262 |
| ss_cold | 0.1 | 8.08e+03 | 2.56e+03 | 809 | 259 | 91.3 | 50.1 | 42.2 | 5.1 | 0.052 |
| ss_cold | 1 | 8.08e+03 | 2.56e+03 | 809 | 259 | 91.3 | 49.9 | 42.6 | 12.8 | 0.19 |
| ss_cold | 5 | 8.08e+03 | 2.56e+03 | 809 | 259 | 91.3 | 49.8 | 43.5 | 25.4 | 0.341 |
| ff_hot | 0.1 | 9.56e+03 | 3.02e+03 | 957 | 307 | 108 | 60.4 | 49.3 | 6 | 0.0402 |
| ff_hot | 1 | 9.56e+03 | 3.02e+03 | 957 | 307 | 108 | 59.8 | 51.4 | 13.7 | 0.149 |
| ff_hot | 5 | 9.56e+03 | 3.02e+03 | 957 | 307 | 108 | 59.3 | 52.4 | 27.6 | 0.281 |

Every run finished.
