# Ground current with the limit and power good

The ground-current row holds I(VIN) less the load at 0.1 mA, tt, at most 150 uA. It was 144.75 uA in the CI run of 92c9cc2.

Three changes of the current-limit issue each added to it:

- The bias precharge now leaves PBIAS at its settled level, where before it sat up to 2 mV high at READY, so every PBIAS copy carries its full current (+2.3 uA, doc/notes/pbias-precharge.md).
- The limit's replica and cascode bias (+1.5 uA), and the reference of its S1B clamp, two PBIAS units (+2 uA).
- The power-good comparator, about 1.1 uA at tt.

Merged, `signoff sim signoff/sialdo.toml iq --corner tt --samples 0 -j 1` gave 150.11 uA on 2026-12-25 (tree of commit 4148683 with the model's limit start values), so the locked row failed.

## Fix

- The clamp's reference is switched in only while the clamp is armed (XMRSW in cells/limit.spice), since the clamp acts only after a limit event.
- The power-good comparator's bias resistor is doubled (2 x 800 um of rhigh, about 0.33 uA at tt). Its block rows stayed met at every corner and crossing, with the trip 0.87 to 1.29 us after a drop.

The same command then gave 147.46 uA (commit fa84d35). That meets the row, but not the aim of 145 uA. The largest remaining shares are the divider (20 uA), the second stage (40 uA plus six times NADAPT), the tail (30 uA) and the fast path (about 33 uA). The divider could go to 80 kOhm for 5 uA, at the cost of about 4 uVrms of output noise and a lower pole at VFB. We did not make that change here, since the phase-margin rows and the noise stretch row would then need a new sweep.
