# Short with the sequencer

benches/short_ready.sp runs sialdo_ms from EN at 1 us, so READY rises near 20 us, then puts 1 Ohm across VOUT from 23 to 43 us at 1 mA. The post reads READY's fall after the short's start (row short_ready_fall, at most 2 us), whether READY is high with VOUT outside 1.2 V +-1% from 2 us after the short's start to the run's end (short_ready_early), READY's return after the release (printed), and the output error over the last 2 us (short_ready_error). It runs at tt and ss_cold only, because a run takes about four minutes, and the short bench covers the limit and the recovery at every corner.

With the first run length of 58 us, the full `signoff run signoff/sialdo.toml -j 8` at commit a767653 gave no figure at ss_cold: READY had not risen again by the end. At ss_cold VOUT is back within 1% 7.9 us after the release, since the S1B clamp holds the pass device low until the fast path's coupled node has returned (doc/notes/current-limit.md). Power good then needs its 1 us filter and two clocks, and the soft start and settle phases 6 us, so READY returns 14.8 us after the release there (`signoff sim signoff/sialdo.toml short_ready --corner ss_cold --samples 0`, tree of commit 4148683). The run now ends at 64 us, 21 us after the release.

The first post counted READY as early from the short's start, where it is still high for the 1.3 to 1.5 us that power good's filter and the two clocks take, so the row read 1 at both corners. The check now starts 2 us after the short, as the row on READY's fall allows.
