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

## Start-up at fs and 1.8 V

Before this change the start-up deck stopped with "timestep too small" at 12.8 us at fs, 27 C and 1.8 V. On the new core it runs through: `signoff sim sim/records.toml startup --corner fs_low --samples 0` (commit 07b96b3's tree, 2026-12-25) gave trim code 16, 0.40 mV of output error, VOUT within 1% 16.4 us after EN, 4.9 mV of soft-start overshoot, and trim residuals of -0.46, -0.80 and -0.09 LSB without and with the planted offsets on S1A and S1B.
