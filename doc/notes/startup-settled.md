# Start-up error read before the output has settled

The start-up bench averages VOUT over the last 2 us of its run. On the first transistor design the error at tt moved from 0.28 to 0.56 mV between 18 and 25 us, so the figure was read while VOUT still drifted.

We ran the start-up deck once at tt for 80 us and averaged VOUT over 2 us windows (`signoff sim`, drawn loop core, no mismatch, the design of 2026-12-25 with the 80-clock bias phase, VOUT within 1% from 16.3 us and READY at 21.2 us):

| Window (us) | 18-20 | 20-22 | 23-25 | 28-30 | 33-35 | 38-40 | 58-60 | 78-80 |
|---|---|---|---|---|---|---|---|---|
| VOUT - 1.2 V (mV) | 7.278 | 1.659 | 0.269 | -0.136 | -0.168 | -0.171 | -0.173 | -0.175 |

After the soft start the error falls with a time constant near 2 us and then creeps by a few uV over tens of microseconds. The bench's run is 30 us long, so its window (28 to 30 us) reads 0.039 mV short of the value at 80 us, well under one trim code (0.87 mV) and the 6 mV limit. The settled value also agrees with the pinned-code sweep at code 16 (-0.171 mV). An earlier run with the 30-clock bias phase (VOUT within 1% from 11.3 us) showed the same shape, shifted by 5 us.
