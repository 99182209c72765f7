# Model rejection and noise spectra

The fitted Verilog-A model of each corner at 0.1, 1 and 5 mA, from 1 Hz to 100 MHz at ten points a decade, with VIN at the corner's own level. Rejection is VIN's ripple over VOUT's. The noise is VOUT's, with the bench resistors noiseless, and holds the amplifier's input noise and the divider's thermal noise only.

Made by `make records-model`, which fits the model at each corner with `signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.

## Supply rejection (dB)

| Corner | Load (mA) | 1 Hz | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 116.3 | 109.4 | 90.3 | 70.3 | 50.3 | 30.1 | 11.0 | 10.6 | 36.3 |
| tt | 1 | 114.8 | 109.0 | 90.3 | 70.3 | 50.3 | 30.2 | 10.5 | 2.7 | 23.1 |
| tt | 5 | 113.8 | 108.7 | 90.3 | 70.3 | 50.3 | 30.2 | 10.2 | -3.5 | 15.2 |
| ss_cold | 0.1 | 111.0 | 107.5 | 89.9 | 70.0 | 50.0 | 29.8 | 10.5 | 10.6 | 36.8 |
| ss_cold | 1 | 108.8 | 106.3 | 89.9 | 69.9 | 49.9 | 29.8 | 10.2 | 2.2 | 23.5 |
| ss_cold | 5 | 107.4 | 105.5 | 89.8 | 69.9 | 49.9 | 29.8 | 9.9 | -3.8 | 15.3 |
| ff_hot | 0.1 | 113.3 | 108.7 | 90.5 | 70.5 | 50.5 | 30.2 | 11.3 | 10.8 | 36.6 |
| ff_hot | 1 | 112.6 | 108.5 | 90.5 | 70.5 | 50.5 | 30.3 | 10.6 | 3.1 | 23.1 |
| ff_hot | 5 | 112.0 | 108.2 | 90.5 | 70.5 | 50.5 | 30.4 | 10.3 | -3.1 | 15.2 |

## Output noise (nV/rtHz)

| Corner | Load (mA) | 1 Hz | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 8.83e+03 | 2.79e+03 | 884 | 283 | 99.5 | 55.2 | 43.4 | 5.27 | 0.0408 |
| tt | 1 | 8.83e+03 | 2.79e+03 | 884 | 283 | 99.5 | 54.6 | 45.6 | 11.5 | 0.152 |
| tt | 5 | 8.83e+03 | 2.79e+03 | 884 | 283 | 99.5 | 54.2 | 47.3 | 21.8 | 0.277 |
| ss_cold | 0.1 | 8.08e+03 | 2.56e+03 | 809 | 259 | 91.4 | 50.4 | 40.7 | 4.27 | 0.0331 |
| ss_cold | 1 | 8.08e+03 | 2.56e+03 | 809 | 259 | 91.3 | 50.1 | 41.9 | 10.1 | 0.103 |
| ss_cold | 5 | 8.08e+03 | 2.56e+03 | 809 | 259 | 91.3 | 49.9 | 43.4 | 19.2 | 0.136 |
| ff_hot | 0.1 | 9.56e+03 | 3.02e+03 | 958 | 307 | 108 | 60.9 | 46.9 | 5.89 | 0.0427 |
| ff_hot | 1 | 9.56e+03 | 3.02e+03 | 958 | 307 | 108 | 60 | 50.7 | 12.4 | 0.162 |
| ff_hot | 5 | 9.56e+03 | 3.02e+03 | 958 | 307 | 108 | 59.4 | 52.5 | 23.3 | 0.306 |

Every run finished.
