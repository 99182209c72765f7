# EN toggled during the search

The en_toggle bench drops EN in the middle of the trim search and raises it again 2 us later, with the same 1 ns edges as the start-up bench. With the 2 us bias phase of the time that meant 7 and 9 us; since the bias phase became 8 us the edges are at 12 and 14 us. The sequencer resets at once, so the second enable runs the whole sequence again.

With the start-up deck's `.option reltol=1e-3`, the `signoff sim` run at tt stopped at 9.0014 us, just after the second EN edge at 9 us, with 'timestep too small'. The first enable runs under the same setting, so the trouble is the second edge, which finds the bias lines, the soft-start cap and VREF's filter partly charged rather than at rest. At the sign-off options' reltol=1e-4 the run at tt finished (code 16, 0.25 mV), but the one at ss_cold stopped the same way at 9.0027 us.

We kept the real edge and tried four settings at ss_cold, each one `signoff sim` run:

| Setting | Result at ss_cold | Run time |
|---|---|---|
| `.option maxord=2` | stopped at 9.0027 us | |
| largest step 5 ns | code 16, 0.337 mV | 195 s |
| `.option gmin=1e-10` | code 16, 0.346 mV | 170 s |
| `.option abstol=1e-10 vntol=1e-5` | code 16, 0.337 mV | 167 s |

The deck keeps reltol=1e-4 with `abstol=1e-10 vntol=1e-5`. It is the fastest, and it leaves the node equations alone, where a larger gmin adds conductance at every junction. Its figure matches the start-up bench at ss_cold (0.337 mV) to 1 uV. Run times are from a machine shared with other runs.

The case is now part of the start-up deck, through its parameter en_drop (EN falls at 11 us, in the third bit of the search that starts at 8.3 us, and rises again at 13 us), and the row enable_toggled reads startup.vout_err_mv at that case. With the shorter bias phase the second edge comes at another state, and the case ran to its end at the deck's own reltol=1e-3 under KLU at ss_cold and ff_hot (`signoff sim` with a scratch copy of the deck, --at en_drop=11u). The looser tolerances above, set for this case alone from the control block, made the operating point fail at ff_hot under KLU ('Transient op failed, timestep too small'), so the deck keeps one setting for every case.
