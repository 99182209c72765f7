# Lock-out runs on VIN edges and dips

The design review asks for three runs outside CI on the supply side of the lock-out. Each is a deck in sim/, listed as a bench in sim/records.toml, which includes the project's configuration and adds nothing to CI. They were run from the project's root on the schematic:

```
signoff sim sim/records.toml u1_edge_offset --corner ss_cold -j 1 --out /tmp/uv_rec_u1
signoff sim sim/records.toml u3_dip --corner ss_cold -j 1 --out /tmp/uv_rec_u3
signoff sim sim/records.toml vin_dip_restart --corner tt -j 1 --out /tmp/uv_rec_dip
```

The lock-out's own edges at these corners are from the block bench: rising at 1.734 V and falling at 1.414 V at ss_cold, rising at 1.732 V and falling at 1.417 V at tt.

## Calibration just above the rising edge (U1)

VIN ramps to 1.754 V in 20 us, 20 mV above the rising edge, and stays there until 55 us. It then ramps to 3.3 V by 65 us, and the run ends at 75 us. EN and VDDD are high from the start, and the 0.8 uA offset current of benches/offset_a.sp is planted on S1A.

| Figure | Value |
|---|---|
| VGOOD rises (us, VIN) | 31.7, 1.754 |
| CAL falls (us, VIN) | 39.9, 1.754 |
| READY rises (us) | 45.9 |
| trim code | 28 |
| VOUT error before the ramp to 3.3 V (mV) | +1.01 |
| VOUT error at the end (mV) | +480.5 |

Calibration at 1.754 V nulls the planted offset to 1.0 mV, well inside the 6 mV row. At the end of the run, 10 us after VIN has reached 3.3 V, VOUT is still 480 mV high, so the run does not show the calibrated error at 3.3 V. The written waveform shows why:

| Time (us) | VIN (V) | VOUT (V) | GATE (V) |
|---|---|---|---|
| 54 | 1.754 | 1.2010 | 0.877 |
| 60 | 2.527 | 1.5205 | 1.651 |
| 65 | 3.300 | 1.8671 | 2.426 |
| 70 | 3.300 | 1.7842 | 2.427 |
| 75 | 3.300 | 1.6537 | 2.428 |

During the ramp (0.155 V/us) GATE follows VIN at a fixed 0.87 V below it, so the loop does not raise GATE faster than VIN and VOUT rises with VIN to 1.867 V. Once VIN stops, only the load and the divider discharge the 100 pF, at about 25 mV/us. This is the regulator's response to a fast rise of VIN and is not caused by the lock-out. The U1 error at 3.3 V needs either a longer run or a slower ramp, and the line transient itself needs its own bench.

### Rerun with time to recover

The deck now runs to 130 us and reads the error over its last 2 us. It was rerun on 2026-12-25 with the 8 us bias phase and the drawn loop core, `signoff sim sim/records.toml u1_edge_offset --corner ss_cold -j 1`:

| Figure | Value |
|---|---|
| VGOOD rises (us, VIN) | 31.7, 1.754 |
| CAL falls (us, VIN) | 45.9, 1.754 |
| READY rises (us) | 51.9 |
| trim code | 28 |
| VOUT error over 53 to 55 us, 1 us after READY (mV) | +2.40 |
| VOUT error over 128 to 130 us, VIN at 3.3 V since 65 us (mV) | +0.84 |

The code found at 1.754 V still nulls the planted offset at 3.3 V, to 0.84 mV against the 6 mV row. The error before the ramp is read too soon after READY to be settled, and the line transient of the ramp is described in doc/notes/line-transient.md.

## A 1 us dip below the falling edge at 5 mA (U3)

VIN sits at 1.8 V with a 5 mA load, EN rises at 1 us, and READY is high by 15.3 us. At 25 us VIN falls in 0.1 us to 1.364 V (50 mV below the falling edge), stays there for 1 us and comes back in 0.1 us.

| Figure | Value |
|---|---|
| VOUT before the dip (V) | 1.1982 |
| lowest VOUT (V) | 0.637 |
| lowest VGOOD_H (V) | 1.364 |
| lowest VGOOD (V) | 1.08 |
| lowest READY (V) | 1.08 |
| CAL during and after the dip | low |
| VOUT error at the end, 35 us (mV) | -1.96 |

The tap filter holds the lock-out through the dip, so VGOOD_H only follows VIN down and VGOOD, READY and the trim stay as they were. VOUT does drop, because 1.364 V is below the dropout at 5 mA, and it returns to its level before the dip within the run.

## A dip from 2.5 V to 1.4 V and back at 5 mA

VIN sits at 2.5 V with a 5 mA load and READY is high by 15.3 us. At 25 us VIN falls to 1.4 V in 1 us, stays for 8 us and is back at 2.5 V at 35 us. The run ends at 60 us.

| Figure | Value |
|---|---|
| VOUT before the dip (V) | 1.1978 |
| lowest VOUT (V) | 1.108 |
| highest VOUT after the dip (V) | 1.5998 |
| lowest VGOOD_H (V) | 1.400 |
| VGOOD or READY falls | never |
| VOUT error at the end (mV) | -2.22 |

The lock-out does not trip, so nothing restarts. 1.4 V is only 17 mV below the falling edge at tt, and the filtered tap (2.2 us) needs about 8 us to fall from its 2.5 V level to 0.6 V, which is the length of the dip. A dip to a clearly lower level is needed to see a restart. VOUT falls by 90 mV because 1.4 V is in dropout at 5 mA, and it overshoots by 400 mV when VIN comes back in 1 us, which is the same line transient as in the first run. The error at the end equals the error before the dip.
