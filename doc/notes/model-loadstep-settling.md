# Load step before the regulator has settled

The model bench first compared the fitted model with benches/loadstep.sp as it stands, where the step comes at 12 us, 3.8 us after SSDONE. The model starts from its operating point. At tt the model dipped 55.6 mV against the transistors' 62.8 mV (11.4%), although GATE followed the same path in both runs to within 3 mV and the pass device, driven with the transistors' GATE and VOUT, carried the fitted law's current to 2%.

The transistors were not at their operating point when the step came. S1B was still 55 mV above its DC level at 11.9 us and fell by about 25 mV a microsecond, because the soft start had displaced the fast path's sense nodes (1.2 us time constant) and the amplifier's integrator was still unwinding. The same step taken later or from a settled start gave:

| Corner | loadstep bench, step at 12 us (mV) | step at 40 us (mV) | from the operating point (mV) |
|---|---|---|---|
| tt | 62.8 | 56.7 | 57.3 |
| ss_cold | 132.4 | 79.9 | 55.5 |
| ff_hot | 62.3 | | 62.5 |

At ss_cold S1B was still creeping up at 40 us (0.755 V at 25 us, 0.769 V at 40 us, 0.849 V at DC), so some state there settles over tens of microseconds, most likely a bias filter that the CAL precharge left slightly off. The undershoot row of the specification is met with the bench as it is, but most of its ss_cold figure comes from start-up settling and not from the loop.

The model bench now runs the transistors from their operating point: benches/loadstep.sp with EN high, CAL low and SSDONE high from the outset, the operating point hinted at VOUT, VFB and GATE, and S1B checked to drift less than 2 mV in the 10 us before the step. The load, its step and edges, the supplies and the source impedances are the bench's own. All figures are from `signoff sim signoff/sialdo.toml model` and hand runs of the same decks on the extracted loop core.

The slow state at ss_cold is the PBIAS precharge, which stops 45 mV short of its level (doc/notes/pbias-precharge.md). A fix was tried and withdrawn, so the finding is open.
