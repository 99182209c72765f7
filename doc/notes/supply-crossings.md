# Supply crossings of the whole regulator

The sign-off corners pair slow silicon with 1.8 V and fast silicon with 3.3 V. We also ran the two other pairings of the specification's ranges, outside CI, with `signoff sim signoff/sialdo.toml BENCH --corner C --at vdd=V --samples 0` on the schematic. VDDD follows the corner (1.08 V at ss_cold, 1.32 V at ff_hot).

| Figure | ss_cold at 3.3 V | ff_hot at 1.8 V | Limit |
|---|---|---|---|
| startup vout_err_mv | 0.42 | 0.73 | at most 6 |
| startup t_ready_us | 10.2 | 10.9 | at most 20 |
| startup trim_code | 16 | 16 | |
| startup overshoot_mv | 8.0 | 17.7 | |
| loadstep undershoot_mv | 70.4 | 81.3 | at most 150 |
| loadstep settle_us | 1.02 | 1.02 | at most 3 |
| loadstep peak VOUT on the step back (V) | 1.264 | 1.282 | |
| loopgain pm_light_deg | 64.0 | 57.1 | at least 45 |
| loopgain pm_heavy_deg | 56.7 | 49.6 | at least 45 |
| lowest margin, 0.1 to 5 mA (deg) | 56.7 | 49.6 | at least 45 |

The start-up run at ss, -20 C, 3.3 V and 1.08 V is the crossing that the level shifter was sized for. Nothing failed at either crossing, so no row was added.
