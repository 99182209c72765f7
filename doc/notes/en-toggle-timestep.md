# EN toggled during the search

The en_toggle bench drops EN at 7 us, in the middle of the trim search, and raises it again at 9 us, with the same 1 ns edges as the start-up bench. The sequencer resets at once, so the second enable runs the whole sequence again.

With the start-up deck's `.option reltol=1e-3`, the `signoff sim` run at tt stopped at 9.0014 us, just after the second EN edge, with 'timestep too small'. The first enable runs under the same setting, so the trouble is the second edge, which finds the bias lines, the soft-start cap and VREF's filter partly charged rather than at rest.

We kept the real edge and ran the deck at the sign-off options' reltol=1e-4 instead. At tt the run then finished in 145 s on a shared machine, ended at code 16, the clean start's code, and gave 0.25 mV of output error, the same as the start-up bench to 0.01 mV.
