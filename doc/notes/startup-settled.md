# Start-up error read before the output has settled

The start-up bench averages VOUT over the last 2 us of a 25 us run. The PBIAS filter (about 51 us) is still relaxing then, and on the first transistor design the error at tt moved from 0.28 to 0.56 mV between 18 and 25 us, so the figure was read while it drifted.

We ran the start-up deck once at tt for 80 us (`signoff sim`, drawn loop core, no mismatch, the design of 2026-12-25 with the 30-clock bias phase) and averaged VOUT over 2 us windows:

| Window (us) | 16-18 | 18-20 | 20-22 | 23-25 | 28-30 | 38-40 | 58-60 | 78-80 |
|---|---|---|---|---|---|---|---|---|
| VOUT - 1.2 V (mV) | 0.880 | 0.269 | -0.003 | -0.135 | -0.166 | -0.170 | -0.171 | -0.172 |

The bench's window (23 to 25 us) reads 0.037 mV short of the settled error, well under one trim code (0.87 mV) and the 6 mV limit. The settled value also agrees with the pinned-code sweep at code 16 (-0.171 mV). The bench keeps its 25 us length, which holds its run time down.
