# Model calibration over planted input offsets

The fitted Verilog-A model at tt, calibrated at one enable by the sequencer (build/sialdo_ctrl) in d_cosim, with the clock, EN, VREF and source impedances of benches/startup.sp and a 1 mA TIA load. Each run adds the planted offset to the model's fitted vos, so a positive offset raises VOUT before calibration. The final code is read from the trim lines after READY, and VOUT is averaged over the run's last 2 us. The residual is VOUT less 0.6 V times the fitted divider's gain (VREF over the fitted ratio), so it holds the search's quantisation, the gap between the calibrated and the regulated balance and the finite loop gain. The expected code is worked out from the model's equations alone (the balance with CAL high, the last code below it, plus one), as a check on the sequencer's run.

Made by `make records-calibration`, which fits the model at tt with `signoff sim signoff/sialdo.toml model --corner tt --samples 0 -j 1` on the extracted loop core and then runs 65 decks, 2 at a time.

| Fitted at tt | Value |
|---|---|
| Trim LSB (trim_lsb) | 38.17 nA |
| Fractional unit (trim_fraction) | 0.331 code |
| Input offset (vos) | 0.292 mV |
| One code at VOUT | 0.822 mV |
| Target (VOUT at zero error) | 1.20000 V |

| Planted offset (mV) | Final code | Expected code | Residual (mV) | Residual (codes) | READY (us) |
|---|---|---|---|---|---|
| -8.00 | 31 | 31 | -3.777 | -4.60 | 21.30 |
| -7.75 | 31 | 31 | -3.277 | -3.99 | 21.30 |
| -7.50 | 31 | 31 | -2.777 | -3.38 | 21.30 |
| -7.25 | 31 | 31 | -2.277 | -2.77 | 21.30 |
| -7.00 | 31 | 31 | -1.777 | -2.16 | 21.30 |
| -6.75 | 31 | 31 | -1.277 | -1.55 | 21.30 |
| -6.50 | 31 | 31 | -0.777 | -0.94 | 21.30 |
| -6.25 | 31 | 31 | -0.277 | -0.34 | 21.30 |
| -6.00 | 31 | 31 | +0.223 | +0.27 | 21.30 |
| -5.75 | 31 | 30 | +0.723 | +0.88 | 21.30 |
| -5.50 | 29 | 30 | -0.421 | -0.51 | 21.30 |
| -5.25 | 29 | 29 | +0.079 | +0.10 | 21.30 |
| -5.00 | 29 | 28 | +0.579 | +0.70 | 21.30 |
| -4.75 | 29 | 28 | +1.079 | +1.31 | 21.30 |
| -4.50 | 27 | 27 | -0.065 | -0.08 | 21.30 |
| -4.25 | 26 | 26 | -0.387 | -0.47 | 21.30 |
| -4.00 | 26 | 26 | +0.113 | +0.14 | 21.30 |
| -3.75 | 25 | 25 | -0.209 | -0.25 | 21.30 |
| -3.50 | 25 | 25 | +0.291 | +0.35 | 21.30 |
| -3.25 | 25 | 24 | +0.791 | +0.96 | 21.30 |
| -3.00 | 25 | 23 | +1.291 | +1.57 | 21.30 |
| -2.75 | 25 | 23 | +1.791 | +2.18 | 21.30 |
| -2.50 | 23 | 22 | +0.647 | +0.79 | 21.30 |
| -2.25 | 21 | 22 | -0.497 | -0.60 | 21.30 |
| -2.00 | 20 | 21 | -0.819 | -1.00 | 21.30 |
| -1.75 | 20 | 20 | -0.319 | -0.39 | 21.30 |
| -1.50 | 20 | 20 | +0.181 | +0.22 | 21.30 |
| -1.25 | 19 | 19 | -0.141 | -0.17 | 21.30 |
| -1.00 | 18 | 19 | -0.462 | -0.56 | 21.30 |
| -0.75 | 18 | 18 | +0.038 | +0.05 | 21.30 |
| -0.50 | 17 | 17 | -0.284 | -0.35 | 21.30 |
| -0.25 | 17 | 17 | +0.216 | +0.26 | 21.30 |
| +0.00 | 16 | 16 | -0.106 | -0.13 | 21.30 |
| +0.25 | 16 | 16 | +0.394 | +0.48 | 21.30 |
| +0.50 | 15 | 15 | +0.072 | +0.09 | 21.30 |
| +0.75 | 15 | 14 | +0.572 | +0.70 | 21.30 |
| +1.00 | 14 | 14 | +0.251 | +0.30 | 21.30 |
| +1.25 | 13 | 13 | -0.071 | -0.09 | 21.30 |
| +1.50 | 13 | 12 | +0.429 | +0.52 | 21.30 |
| +1.75 | 12 | 12 | +0.107 | +0.13 | 21.30 |
| +2.00 | 11 | 11 | -0.215 | -0.26 | 21.30 |
| +2.25 | 10 | 11 | -0.537 | -0.65 | 21.30 |
| +2.50 | 8 | 10 | -1.681 | -2.05 | 21.30 |
| +2.75 | 8 | 9 | -1.181 | -1.44 | 21.30 |
| +3.00 | 8 | 9 | -0.681 | -0.83 | 21.30 |
| +3.25 | 8 | 8 | -0.181 | -0.22 | 21.30 |
| +3.50 | 8 | 8 | +0.319 | +0.39 | 21.30 |
| +3.75 | 7 | 7 | -0.003 | -0.00 | 21.30 |
| +4.00 | 7 | 6 | +0.497 | +0.61 | 21.30 |
| +4.25 | 4 | 6 | -1.469 | -1.79 | 21.30 |
| +4.50 | 4 | 5 | -0.969 | -1.18 | 21.30 |
| +4.75 | 4 | 5 | -0.469 | -0.57 | 21.30 |
| +5.00 | 4 | 4 | +0.031 | +0.04 | 21.30 |
| +5.25 | 3 | 3 | -0.292 | -0.35 | 21.30 |
| +5.50 | 2 | 3 | -0.614 | -0.75 | 21.30 |
| +5.75 | 2 | 2 | -0.114 | -0.14 | 21.30 |
| +6.00 | 1 | 2 | -0.436 | -0.53 | 21.30 |
| +6.25 | 1 | 1 | +0.064 | +0.08 | 21.30 |
| +6.50 | 1 | 1 | +0.564 | +0.69 | 21.30 |
| +6.75 | 1 | 1 | +1.064 | +1.29 | 21.30 |
| +7.00 | 1 | 1 | +1.564 | +1.90 | 21.30 |
| +7.25 | 1 | 1 | +2.064 | +2.51 | 21.30 |
| +7.50 | 1 | 1 | +2.564 | +3.12 | 21.30 |
| +7.75 | 1 | 1 | +3.064 | +3.73 | 21.30 |
| +8.00 | 1 | 1 | +3.564 | +4.34 | 21.30 |

Every run finished.
