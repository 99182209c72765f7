# Load-step undershoot at ss_cold

The first corner run of the load step gave 184 mV of undershoot at ss_cold (1.8 V, -20 C) against the specification's 150 mV, while tt gave 101 mV. The loop gain at ss_cold was close to that at tt (4.3 MHz crossover and 67 degrees at 0.1 mA), so the miss is the droop at the start of the ramp, where the pass device is still at light load and the integral gain k = beta gm1 gm_p / Cm is lowest.

The first-cut EA had gm1 near 135 uS at 10 uA a side, not the 200 uS that the loop table assumed, so k at 0.1 mA was about 3e4 S/s instead of 4.5e4 S/s. Three attempts, each run at ss_cold and tt:

| Attempt | Change | ss_cold (mV) | tt (mV) |
|---|---|---|---|
| 0 | first cut: 20 uA tail, Cm 6 pF | 184 | 101 |
| 1 | tail 30 uA, second stage cut from eight mirror units to five so it stays near the mirror density | 165 | 87 |
| 2 | as 1, with Cm 4.5 pF | 141 | 75 |

Attempt 2 stands. It lowered the phase margin at 5 mA from 56.6 to 51.6 degrees at tt and to 54.3 degrees at ss_cold, and the margin over the 0.1 to 5 mA sweep stays above 45 degrees. The larger tail adds 10 uA of ground current. All figures are from `signoff sim` runs of the loadstep and loopgain benches on the schematic.
