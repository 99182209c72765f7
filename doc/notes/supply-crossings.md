# Supply crossings of the whole regulator

## First crossings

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

## Operating point at ff, -20 C and 1.8 V

With the fast path's new sink half and the feedforward (commit a0290df and after), psrr, noise, loopgain, untrimmed and line_step found no operating point at ff, -20 C and 1.8 V on the extracted core. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last with "timestep too small" on VREF. `gminsteps=100 srcsteps=100` and a slower `optran` ramp failed the same way. The regulator itself works there: a transient from VIN 2.5 V down to 1.8 V held VOUT at 1.198 V, and a DC sweep of VIN from 2.5 V down to 1.8 V ended 1.8 mV from 1.2 V.

The DC sweep's node voltages, written back as nodesets, let the operating point converge. We then left out one group at a time (hand runs of the psrr deck's operating point, `signoff sim` at ff_hot with temp -20 and vdd 1.8, 2026-12-25):

| Hints | Operating point |
|---|---|
| every node of the sweep's last point | converged, 1.84 mV |
| all but loopcore and uvlo | failed |
| uvlo alone, loopcore alone, or both | failed |
| all but loopcore | converged |
| uvlo and the nodes of core, bias and refsel | converged |
| uvlo, control lines, loop | failed |
| control lines, bias, refsel, loop (no uvlo) | failed |
| control lines, refsel, loop (no bias) | converged on a dead regulator (VOUT 0 V) |
| uvlo, control lines, bias, refsel, loop | converged, 1.84 mV |

The bias block's precharge helpers are off with CAL low, which leaves their nodes on leakage alone, and the lock-out sits under 100 mV above its rising edge, so both need their state given. benches/regulated_hints.spice holds the last set in terms of vdd. psrr, noise, untrimmed and line_step include it, and loopgain puts its core under XDUT to share it, adding GATE, GPASS, S1A and S1B, without which its 0.1 mA point still failed. The model bench's transistor run of the load step includes it too. Every bench still prints VOUT at its operating point against a row.

## Start-up at fs and sf, 1.8 V

Before this change the start-up deck stopped with "timestep too small" at 12.8 us at fs, 27 C and 1.8 V. On the new core it runs through at fs. At sf it stopped the same way at 14.0 us until the deck took KLU, and then met every row (`signoff sim sim/records.toml startup --corner sf_low --samples 0 -j 3` at commit 03416f1, 2026-12-25): trim code 16, 0.39 mV of output error, VOUT within 1% 17.5 us after EN, 5.5 mV of soft-start overshoot, and residuals of -0.45, 0.03 and 0.08 LSB without and with the planted offsets on S1A and S1B. en_toggle stopped at 14.0 us at sf too, and with KLU at 10.5 us (`signoff sim sim/records.toml en_toggle --corner sf_low --samples 0` at commit 9aa03b9). KLU also cost en_toggle its operating point at ff_hot in the CI run of 9aa03b9, so the deck keeps Sparse and that crossing stays open.

## Crossings of this change

sim/records.toml holds the crossings as corners of its own (ss_cold with bcs passives, ff_hot with wcs passives, sf and fs at 1.8 V and 27 C), with every time-out tripled, since these runs share the machine with CI. ss at 85 C and ff at -20 C take the sign-off corners with `--at`. Each regulator bench ran once at each crossing (`signoff sim sim/records.toml BENCH --corner C --samples 0`, with `--at temp=85` on ss_cold and `--at vdd=1.8 --at temp=-20` on ff_hot), on the tree of commit 07b96b3 (2026-12-25). The block benches ran at the four corners of sim/records.toml only, since their own crossings of temperature and VIN already cover ss at 85 C and ff at -20 C.

| Figure | ss, 85 C, 1.8 V | ff, -20 C, 1.8 V | ss_cold, bcs | ff_hot, wcs | sf, 1.8 V | fs, 1.8 V | Limit |
|---|---|---|---|---|---|---|---|
| startup vout_err_mv | 0.42 | 0.35 | 0.33 | 0.10 | 0.39 (KLU) | 0.40 | at most 6 |
| startup t_ready_us | 18.0 | 15.9 | 16.1 | 16.1 | 17.5 (KLU) | 16.4 | at most 20 |
| startup overshoot_mv | 5.8 | 5.4 | 50.7 | 5.3 | 5.5 (KLU) | 4.9 | |
| offset nulled, S1A / S1B (mV) | 0.34 / 0.47 | 0.31 / 0.35 | 0.17 / 0.82 | 0.41 / 0.26 | 0.02 / 0.07 | 0.69 / 0.08 | at most 6 |
| loadstep undershoot_mv | 73.5 | 49.4 | 147.8 | 59.2 | 58.2 | 62.6 | at most 150 |
| loadstep settle_us | 1.02 | 0.74 | 1.02 | 1.02 | 1.01 | 1.01 | at most 3 |
| lowest phase margin (deg) | 60.7 | 61.3 | 61.3 | 65.4 | 61.0 | 61.1 | at least 45 |
| rejection at DC (dB) | 69.2 | 75.9 | 107.4 | 79.9 | 87.0 | 104.0 | at least 50 |
| rejection at 100 kHz (dB) | 41.7 | 48.0 | 45.5 | 44.9 | 44.6 | 45.9 | at least 20 |
| lowest rejection to 100 MHz (dB) | -3.75 | -4.73 | -4.54 | -4.49 | -4.52 | -4.25 | at least 0 (open) |
| output noise (uVrms) | 68.9 | 49.3 | 51.6 | 63.8 | 58.0 | 58.2 | at most 80 |
| line step, rise / fall (mV) | 12.0 / 13.6 | 7.3 / 9.1 | 7.7 / 9.6 | 11.6 / 13.1 | 9.4 / 11.3 | 9.4 / 11.0 | at most 60 |
| VIN ramp peak (mV) | 5.8 | 5.4 | 51.7 | 5.3 | 5.5 | 5.1 | at most 100 |
| en_toggle error (mV) | 0.35 | 0.34 | 0.33 | 0.05 | see below | 0.38 | at most 6 |
| ground current (uA) | time-out | 141.7 | 106.1 | 149.7 | 139.7 | 139.8 | at most 150 at tt |
| untrimmed error (mV) | 0.52 | 0.35 | 0.38 | 0.20 | 0.42 | 0.42 | |
| first STROBE error (%) | 21.3 | 5.3 (rerun) | 156.3 | 10.1 | 13.2 (rerun) | 14.0 | at most 10 (open) |
| model_agreement (%), tree of 07b96b3 | 33.0 | see below | 23.6 | 15.9 | 24.8 | 26.1 | at most 20 |
| model_agreement (%), commit 45166eb | 15.2 | 3.7 (read by hand, see below) | 6.1 | 0.4 | 6.1 | 7.7 | at most 20 |

The level shifter, trim DAC, refsel and comparator benches met every row at the four corners of sim/records.toml. The uvlo bench, rerun at commit be774b2 with the stacked inverter of the fall filter (`signoff sim sim/records.toml uvlo --corner C -j 2`, 2026-12-25), met every row there except two:

- uvlo_vref_check at ff_hot with wcs passives, 85 C and 1.8 V: VREF trips the lock-out at 0.2986 V, 1.4 mV under the 0.3 V floor. The VREF-present comparator's reference (VHALF, from the bias diodes) sits lowest there. It stands in signoff/pending.
- uvlo_dip_long at ff_hot with wcs passives and at fs, both at -20 C and 3.3 V, as at ss_cold (open, doc/notes/uvlo-fall-filter.md).

Notes on single cases:

- The ground current at ss, 85 C timed out after 30 minutes on a loaded machine and was not rerun. ff_hot with wcs passives draws 149.7 uA, 0.3 uA under the tt limit, which the specification states at tt only.
- The undershoot at ss_cold with bcs passives is 147.8 mV, 2.2 mV inside its limit, and the soft start overshoots by 50.7 mV there (no row yet; the linear soft start of the next change is planned against it).
- cal_hold at ff, -20 C, 1.8 V and at sf found no operating point on the tree of 07b96b3. Rerun at commit be774b2 (the stacked inverter), both ran, with 5.3% and 13.2%.
- en_toggle at sf stopped with "timestep too small" at 14.0 us, on the tree of 07b96b3 and again with the stacked inverter, and at 10.5 us with KLU (trouble at VDDD's source). It stands in signoff/pending.
- The model bench at ff, -20 C, 1.8 V stopped in the transistors' rejection deck (source stepping failed, which the bench refuses), after its load-step deck had done the same until S1A and S1B were hinted. The model's error was 24 to 33% at four of the crossings. Once the model's fast-path sink took the shape of the sense arrays' exponential (commit 45166eb), the model bench met the row at the five crossings where it ran through, 0.4 to 15.2%, and at ff, -20 C and 1.8 V it stopped in the rejection deck again, where the load-step files read by hand give 3.7% (doc/notes/model-fit.md, section Sink shape).
