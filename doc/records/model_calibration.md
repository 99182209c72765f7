# Model calibration over planted input offsets

The fitted Verilog-A model at tt, calibrated at one enable by the sequencer (build/sialdo_ctrl) in d_cosim, with the clock, EN, VREF and source impedances of benches/startup.sp and a 1 mA TIA load. Each run adds the planted offset to the model's fitted vos, so a positive offset raises VOUT before calibration. The final code is read from the trim lines after READY, and VOUT is averaged over the run's last 2 us. The residual is VOUT less 0.6 V times the fitted divider's gain (VREF over the fitted ratio), so it holds the search's quantisation, the gap between the calibrated and the regulated balance and the finite loop gain. The expected code is worked out from the model's equations alone (the balance with CAL high, the last code below it, plus one), as a check on the sequencer's run.

Made by `make records-calibration`, which fits the model at tt with `signoff sim signoff/sialdo.toml model --corner tt --samples 0 -j 1` on the extracted loop core and then runs 65 decks, 2 at a time.

Run: `make records-calibration` at commit eecafa7 on 2026-12-25.

| Fitted at tt | Value |
|---|---|
| Trim LSB (trim_lsb) | 38.17 nA |
| Fractional unit (trim_fraction) | 0.331 code |
| Input offset (vos) | 0.289 mV |
| One code at VOUT | 0.930 mV |
| Target (VOUT at zero error) | 1.20000 V |

| Planted offset (mV) | Final code | Expected code | Residual (mV) | Residual (codes) | READY (us) |
|---|---|---|---|---|---|
| -8.00 | 31 | 31 | -2.314 | -2.49 | 21.30 |
| -7.75 | 31 | 31 | -1.814 | -1.95 | 21.30 |
| -7.50 | 31 | 31 | -1.314 | -1.41 | 21.30 |
| -7.25 | 31 | 31 | -0.814 | -0.88 | 21.30 |
| -7.00 | 31 | 31 | -0.314 | -0.34 | 21.30 |
| -6.75 | 31 | 31 | +0.186 | +0.20 | 21.30 |
| -6.50 | 31 | 30 | +0.686 | +0.74 | 21.30 |
| -6.25 | 30 | 30 | +0.255 | +0.27 | 21.30 |
| -6.00 | 29 | 29 | -0.176 | -0.19 | 21.30 |
| -5.75 | 29 | 29 | +0.324 | +0.35 | 21.30 |
| -5.50 | 29 | 28 | +0.824 | +0.89 | 21.30 |
| -5.25 | 28 | 28 | +0.393 | +0.42 | 21.30 |
| -5.00 | 27 | 27 | -0.037 | -0.04 | 21.30 |
| -4.75 | 26 | 26 | -0.467 | -0.50 | 21.30 |
| -4.50 | 26 | 26 | +0.033 | +0.04 | 21.30 |
| -4.25 | 25 | 25 | -0.398 | -0.43 | 21.30 |
| -4.00 | 25 | 25 | +0.102 | +0.11 | 21.30 |
| -3.75 | 25 | 24 | +0.602 | +0.65 | 21.30 |
| -3.50 | 25 | 24 | +1.102 | +1.19 | 21.30 |
| -3.25 | 25 | 23 | +1.602 | +1.72 | 21.30 |
| -3.00 | 23 | 23 | +0.242 | +0.26 | 21.30 |
| -2.75 | 22 | 22 | -0.188 | -0.20 | 21.30 |
| -2.50 | 21 | 22 | -0.618 | -0.66 | 21.30 |
| -2.25 | 21 | 21 | -0.118 | -0.13 | 21.30 |
| -2.00 | 20 | 21 | -0.547 | -0.59 | 21.30 |
| -1.75 | 20 | 20 | -0.047 | -0.05 | 21.30 |
| -1.50 | 20 | 19 | +0.453 | +0.49 | 21.30 |
| -1.25 | 18 | 19 | -0.907 | -0.98 | 21.30 |
| -1.00 | 18 | 18 | -0.407 | -0.44 | 21.30 |
| -0.75 | 18 | 18 | +0.093 | +0.10 | 21.30 |
| -0.50 | 17 | 17 | -0.337 | -0.36 | 21.30 |
| -0.25 | 17 | 17 | +0.163 | +0.18 | 21.30 |
| +0.00 | 16 | 16 | -0.267 | -0.29 | 21.30 |
| +0.25 | 16 | 16 | +0.233 | +0.25 | 21.30 |
| +0.50 | 15 | 15 | -0.196 | -0.21 | 21.30 |
| +0.75 | 15 | 15 | +0.304 | +0.33 | 21.30 |
| +1.00 | 14 | 14 | -0.126 | -0.14 | 21.30 |
| +1.25 | 13 | 14 | -0.556 | -0.60 | 21.30 |
| +1.50 | 13 | 13 | -0.056 | -0.06 | 21.30 |
| +1.75 | 13 | 12 | +0.444 | +0.48 | 21.30 |
| +2.00 | 12 | 12 | +0.014 | +0.02 | 21.30 |
| +2.25 | 11 | 11 | -0.416 | -0.45 | 21.30 |
| +2.50 | 11 | 11 | +0.084 | +0.09 | 21.30 |
| +2.75 | 10 | 10 | -0.346 | -0.37 | 21.30 |
| +3.00 | 8 | 10 | -1.706 | -1.84 | 21.30 |
| +3.25 | 8 | 9 | -1.206 | -1.30 | 21.30 |
| +3.50 | 8 | 9 | -0.706 | -0.76 | 21.30 |
| +3.75 | 8 | 8 | -0.206 | -0.22 | 21.30 |
| +4.00 | 8 | 8 | +0.294 | +0.32 | 21.30 |
| +4.25 | 7 | 7 | -0.136 | -0.15 | 21.30 |
| +4.50 | 7 | 7 | +0.364 | +0.39 | 21.30 |
| +4.75 | 6 | 6 | -0.067 | -0.07 | 21.30 |
| +5.00 | 5 | 5 | -0.497 | -0.54 | 21.30 |
| +5.25 | 4 | 5 | -0.928 | -1.00 | 21.30 |
| +5.50 | 4 | 4 | -0.428 | -0.46 | 21.30 |
| +5.75 | 4 | 4 | +0.072 | +0.08 | 21.30 |
| +6.00 | 3 | 3 | -0.359 | -0.39 | 21.30 |
| +6.25 | 2 | 3 | -0.790 | -0.85 | 21.30 |
| +6.50 | 2 | 2 | -0.290 | -0.31 | 21.30 |
| +6.75 | 1 | 2 | -0.721 | -0.78 | 21.30 |
| +7.00 | 1 | 1 | -0.221 | -0.24 | 21.30 |
| +7.25 | 1 | 1 | +0.279 | +0.30 | 21.30 |
| +7.50 | 1 | 1 | +0.779 | +0.84 | 21.30 |
| +7.75 | 1 | 1 | +1.279 | +1.38 | 21.30 |
| +8.00 | 1 | 1 | +1.779 | +1.91 | 21.30 |

Every run finished.
