# Start-up deck and its cases

The sequencer now starts the search once 30 bias clocks have passed and VGOOD has been high 80 clocks, so with VIN long valid READY rises 15.3 us after EN. The start-up deck starts from the operating point with VIN valid, and its VGOOD count fills from time zero (doc/notes/vgood-age.md), so EN rises at 5 us. The bias phase then ends at 8.3 us, just after the count is full at 8.0 us, and the figures show the sequence as it runs in use. The run ends 5 us after READY, at 25.3 us instead of 30 us, and the main case took 95 s at tt against 112 s before (both `signoff sim` on a shared machine).

The deck's parameters give three more cases:

| Parameter | Case | Rows |
|---|---|---|
| en_drop = 11u | EN falls at 11 us, in the third bit of the search, and rises at 13 us | enable_toggled |
| vin_step = 1, en_rise = 1u | VIN stepped from 0 to vdd in 300 ns at time zero, EN at 1 us (review P4) | startup_vin_step_ready, startup_vin_step_enable |

The run length follows the case (READY plus 5 us, or 41.5 us after a VIN step, which covers ss_cold). Every case runs with the deck's own settings, KLU and reltol=1e-3, the EN toggle included (doc/notes/en-toggle-timestep.md). The post reads every time from EN's last rise and prints t_enable_us, EN's rise to READY's rise. t_ready_us keeps its meaning, from EN's rise to VOUT's last entry into 1.2 V +-1% with CAL low.

## Results

`signoff sim signoff/sialdo.toml startup --corner tt --samples 0 -j 2` and `--corner ss_cold,ff_hot --samples 0 -j 1`, on the tree of commit df606f3. The EN-toggle case is from the deck of commit 8bb6ae8, run with `--at en_drop=11u` (at ss_cold and ff_hot from a scratch copy of that deck under /tmp). Before is the same command on commit 8ce402c, and for the EN toggle the README's figure of its own deck.

| Figure | Case | tt | ss_cold | ff_hot | Before (tt, ss_cold, ff_hot) | Limit |
|---|---|---|---|---|---|---|
| vout_err_mv | main | 0.069 | 0.026 | 0.153 | 0.242, 0.132, 0.173 | 6 |
| t_ready_us | main | 11.16 | 11.74 | 10.44 | 16.18, 17.33, 15.44 | 20 |
| t_enable_us | main | 15.30 | 15.30 | 15.30 | | 20 |
| residual_lsb | main | -0.079 | -0.030 | -0.176 | -0.279, -0.151, -0.199 | +-1 |
| vout_err_mv | ioff_s1a | 0.212 | 0.517 | 0.412 | 0.402, 0.372, 0.486 | 6 |
| vout_err_mv | ioff_s1b | 0.101 | 0.585 | 0.148 | 0.050, 0.643, 0.182 | 6 |
| residual_lsb | ioff_s1a | -0.243 | -0.594 | -0.473 | -0.462, +0.427, -0.558 | +-1 |
| residual_lsb | ioff_s1b | +0.116 | -0.673 | +0.170 | -0.057, -0.739, +0.209 | +-1 |
| vout_err_mv | en_drop | 0.069 | 0.027 | 0.153 | 0.224 (worst, at tt) | 6 |
| t_ready_us | vin_step | 18.38 | 29.93 | 15.64 | | 20 |
| t_enable_us | vin_step | 22.50 | 32.90 | 20.50 | | 20 |

The codes are those of the earlier sequence except ss_cold with the offset on S1A (27 against 28). The first STROBE now comes 4.4 us after EN instead of 9.4 us, and at ss_cold it reads S1B-S1A of 316 mV at code 16 against 85 mV before, with the same sign, so the code did not change. The error is read 3 to 5 us after READY, where before it was 6.7 to 8.7 us after. doc/notes/startup-settled.md shows VOUT still falling by a few tenths of a mV there, which is part of the lower figures.

The mismatch row trimmed_error was run once at tt, `signoff sim signoff/sialdo.toml startup --corner tt -j 2` on commit 8bb6ae8's deck and cells (36 min of wall time for its 30 samples and 5 cases). It is met with 2.11 mV at most (sample 29, code 23), against 1.41 mV (sample 26) in the README's CI run of 92c9cc2. The samples were not compared one by one with the earlier sequence, so we cannot say how much of the rise comes from the shorter bias phase before the first STROBE.

## VIN stepped at time zero

After the step the lock-out releases only once its filtered tap has passed VREF. A scratch bench of the lock-out alone on the same step (`signoff sim` with a scratch configuration under /tmp, corners tt, ss_cold and ff_hot) gave VGOOD's rise at 3.46, 13.83 and 1.45 us. The search waits 80 clocks from there, so EN to READY is 22.5, 32.9 and 20.5 us, and the review's 19.1 us (P4) does not hold. startup_vin_step_enable misses at all three corners and startup_vin_step_ready at ss_cold, and both stand in signoff/pending. Meeting them needs a faster release of the lock-out on a rising VIN, or a shorter VGOOD count, which the 20 us VIN ramp of the vin_ramp bench bounds.

## Dip during the search

The start-up deck's parameter dip_at dips VIN to 1.2 V for 0.5 us, with 50 ns edges, from that time (review P5). We ran it through the records configuration at ss_cold with the dip from 9.0 to 9.5 us, over the first STROBE at 9.4 us: `signoff sim sim/records.toml startup --corner ss_cold --samples 0 -j 1 --at dip_at=9u` on 2026-12-25, on the tree of commit 98643e3 (the lock-out's VDDD fault detector merged), with the dip's run length added to the deck. The clean starts are the same cases in the full `signoff run signoff/sialdo.toml -j 8` at commit a767653, whose lock-out had no working FAULT yet but is otherwise the same regulator.

| Case | Code, dip at 9 us | Code, clean start | EN to READY, dip (us) | EN to READY, clean (us) | Error after the dip (mV) |
|---|---|---|---|---|---|
| no planted offset | 16 | 16 | 19.90 | 15.30 | 0.31 |
| 0.8 uA on S1A | 28 | 28 | 19.90 | 15.30 | 0.02 |
| 0.8 uA on S1B | 4 | 4 | 19.90 | 15.30 | 0.61 |

FAULT restarted the sequence from the bias phase, so READY came 4.6 us later, and each search ended on the clean start's code. We did not run the dip with FAULT disconnected, so the run does not show which code the search would have kept without the restart.
