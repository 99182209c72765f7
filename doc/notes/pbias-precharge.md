# Bias precharge

While CAL_H is high the bias block charges its two filter caps (9.5 pF on PBIAS, 9 pF on NBIAS) from 10 uA copies of the bias lines, because the 1 uA diodes alone would need about 7 us. CAL_H is split into two phases:

- PRE, the first 1.4 to 2.2 us: the copies drive the caps through XMHSP and XMHSN, as before.
- FINE, the rest of CAL_H: the copies are off, and each cap is tied straight to its own unit diode (PBIAS to PBR through XMFP, NBIAS to IBIAS through XMFN), bypassing the filter resistors.

PRE is timed by an RC from CAL_H (0.72 MOhm of rppd and 4 pF), which is emptied as soon as CAL_H falls. When CAL_H falls the caps therefore hold the levels of the unit diodes that feed them in regulation, and the filters have nothing left to settle.

## The first finding: PBIAS 45 mV short at ss_cold

The model bench showed S1B still creeping 40 us into a run at ss_cold (doc/notes/model-loadstep-settling.md). With CAL held as the sequencer holds it (`signoff sim signoff/sialdo.toml slow_settle --corner ss_cold --samples 0 -j 1 --at cal_end=14.2u` on sim/records.toml), the precharge diode HP sat within 0.3 mV of the unit diode PBR at 0.8887 V, but PBIAS stood at 0.9335 V. XMHSP had its body on VIN. At ss, -20 C and 1.8 V its source sat 0.9 V below its body, the body effect raised its threshold to about its 0.9 V of gate drive, and it stopped conducting about 45 mV above HP. The filter then closed the gap with a time constant near 100 us, so every PBIAS copy ran short for the first tens of microseconds after READY.

Putting XMHSP in its own n-well tied to HP mended the bias, but the first CI trial of it (commit a38df97) showed the soft start overshooting at ss_cold once the bias was at full current: 96.4 and 96.7 mV on the VIN-ramp bench (row vin_ramp_peak, 100 mV) and 87.2 mV on the start-up bench. The RC soft start's initial 2.6 V/us at VOUT drove S1B to its rail and wound up the integrator, and the weak bias had been holding that back. The well was withdrawn until the soft start became the linear ramp of doc/notes/refsel-soft-start.md (0.29 V/us at INP at tt).

## The second finding: NBIAS off by the copies' drain voltages

With XMHSP in its own well, the bias bench still showed NBIAS 2.7 mV above its late level at READY at tt and 5.1 mV at ff_hot. XMHSN, an NMOS with its gate at VIN passing 0.63 to 0.80 V, has no counterpart of the PBIAS problem: at ss_cold NBIAS was within 0.2 mV. The error came from the copies themselves. XMHN1 and XMHP2 have their drains a volt or more away from their diodes' at 3.3 V, so HN carried several percent more than ten units' current and stood 7.8 mV above IBIAS during CAL at ff_hot. The same scheme would also pass any mismatch between the copies and the unit diodes to the caps.

The FINE phase removes both, since each cap ends on its own unit diode. XMHSP's channel charge at the end of PRE is taken out by the unit diode during FINE. XMFP and XMFN are small, so their charge at CAL_H fall is under a millivolt. PBIAS settles slowly during FINE at ss_cold and is still about 1.6 mV from its final level at the first STROBE there (0.2 mV at tt and ff_hot). Widening XMFP and XMFN to 10 and 4 um with dummies did not speed that up, so the switches do not set it, and it raised the charge at CAL_H fall to about 1 mV. They were kept small.

## Results

benches/blocks/bias.sp: the bias block alone, GATE held 0.9 V below VIN, EN_H at 1 us, CAL_H from 1.3 to 10.3 us (the 30-clock bias phase), READY at 16.3 us. `signoff sim signoff/sialdo.toml bias --corner C --samples 0 -j 1`. The first column was run on a copy of commit 8ce402c with this bench added.

| Level at READY against 100 us later (mV) | Limit | switch body on VIN (8ce402c) | own well and dummy (d837a1c) | two phases (95bf2bd) |
|---|---|---|---|---|
| PBIAS, tt | 2 | 2.12 | 0.39 | 0.31 |
| PBIAS, ss_cold | 2 | 31.1 | 0.54 | 0.15 |
| PBIAS, ff_hot | 2 | 4.03 | 0.27 | 0.58 |
| NBIAS, tt | 2 | 2.71 | 2.70 | 0.15 |
| NBIAS, ss_cold | 2 | 0.18 | 0.14 | 0.01 |
| NBIAS, ff_hot | 2 | 5.11 | 5.14 | 0.25 |

The regulator's figures before and after are in the report of this change (start-up overshoot, VIN-ramp peak, load step at ss_cold, first STROBE).
