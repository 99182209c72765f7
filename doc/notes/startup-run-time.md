# Start-up run time

The start-up bench took 108 s at tt (30 us at a 20 ns step, reltol 1e-4), against 90 s for one start-up run. That bench runs 31 times at each corner in CI for the mismatch row.

We measured four variants of the same deck, four at once on this machine:

| Variant | Time (s) | VOUT mean, last 2 us (mV from 1.2 V) |
|---|---|---|
| reltol 1e-4, 1 ns clock edges | 108 | -1.98781 |
| reltol 1e-3, 1 ns clock edges | 80 | -1.98787 |
| reltol 1e-4, 5 ns clock edges | 135 | -1.98789 |
| reltol 1e-3, 5 ns clock edges | 78 | -1.98793 |

The start-up deck and the quiescent-current deck now set reltol to 1e-3 after the sign-off options, which changed VOUT by under 0.2 uV. The start-up run also ends at 25 us instead of 30 us. READY rises at 15.2 us, so 10 us of regulation remain for the error and the ready time. The clock keeps its 1 ns edges.

The bias phase later grew to 8 us (doc/notes/vin-ramp-calibration.md), so VOUT is now within 1% near 16 us and READY rises near 21 us, and the run is back at 30 us to keep its error read well after the soft start.

With the search started 30 bias clocks after CAL, EN now rises at 5 us, READY near 20.3 us, and the run ends 5 us after READY, at 25.3 us (doc/notes/startup-cases.md).

In the full `signoff run signoff/sialdo.toml -j 8` at commit a767653, with two helpers' runs on the same eight cores (a load near 12), three VIN-ramp runs passed their 8-minute limit and gave no figure. Alone, a 60 us VIN-ramp run took 4.6 minutes at tt under a lighter load. The run now ends at 50 us, 5 us after READY in the case with VREF late by 25 us, and the bench's limit is 12 minutes, since a 2-core machine runs each case at about the same speed but with less left for the others. The short bench's run went from 45 to 37 us for the same reason: 5 us before the short, 20 us of short and 12 us after the release, more than the 10 us that its recovery row allows.
