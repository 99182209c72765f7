# Bias precharge

While CAL_H is high the bias block charges its two filter caps (9.5 pF on PBIAS, 9 pF on NBIAS) from 10 uA copies of the bias lines, because the 1 uA diodes alone would need about 7 us. CAL_H is split into two phases:

- PRE, the first 1.4 to 2.2 us: the copies drive the caps through XMHSP and XMHSN, as before.
- FINE, the rest of CAL_H: the copies are off, and each cap is tied straight to its own unit diode (PBIAS to PBR through XMFP, NBIAS to IBIAS through XMFN), bypassing the filter resistors.

PRE is timed by an RC from CAL_H (0.72 MOhm of rppd and 4 pF), which is emptied as soon as CAL_H falls. When CAL_H falls the caps therefore hold the levels of the unit diodes that feed them in regulation, and the filters have nothing left to settle.

## The first finding: PBIAS 45 mV short at ss_cold

The model bench showed S1B still creeping 40 us into a run at ss_cold (doc/notes/model-loadstep-settling.md). With CAL held as the sequencer holds it (sim/slow_settle.sp, `signoff sim sim/records.toml slow_settle --corner ss_cold --samples 0 -j 1 --at cal_end=14.2u`), the precharge diode HP sat within 0.3 mV of the unit diode PBR at 0.8887 V, but PBIAS stood at 0.9335 V. XMHSP had its body on VIN. At ss, -20 C and 1.8 V its source sat 0.9 V below its body, the body effect raised its threshold to about its 0.9 V of gate drive, and it stopped conducting about 45 mV above HP. The filter then closed the gap with a time constant near 100 us, so every PBIAS copy ran short for the first tens of microseconds after READY.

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

Two other arrangements were run on the same bench and on benches/cal_hold.sp (first STROBE at 5.4 us):

- XMHSP in its own well with a dummy, and no FINE phase: PBIAS 0.39, 0.54 and 0.27 mV, but NBIAS 2.70, 0.14 and 5.14 mV (tt, ss_cold, ff_hot). The first STROBE read 21.5%, 37.5% and 8.5% from its settled value.
- FINE for NBIAS alone, with PBIAS left on HP for the whole of CAL_H and a dummy beside XMHSP: PBIAS 0.40, 0.55 and 0.42 mV, NBIAS 0.42, 0.02 and 0.66 mV. The first STROBE read 31.5%, 53.6% and 14.0%, worse at ss_cold because NBIAS is still charging when PRE ends there.

The two-phase design gives 47.2%, 34.0% and 36.5%. No arrangement meets the 10% row at 5.4 us, because S1B-S1A is then still falling from about 0.8 V at CAL rise with a time constant near 1 us (finding M4). We kept the two phases for both lines, which meet both bias rows and give the lowest worst case of the three.

## Regulator figures

`signoff sim signoff/sialdo.toml BENCH --corner C --samples 0 -j 1`, before on a copy of commit 8ce402c, after with the linear soft start of doc/notes/refsel-soft-start.md (startup and loadstep at commit 0ca1483, iq and noise at 95bf2bd, whose soft-start pair differs only in being drawn as m= copies and is off in both benches). The start-up benches still run the sequencer with its 80-clock bias phase. startup was run without the planted offsets (`--at ioff_s1a=0 --at ioff_s1b=0`), and vin_ramp before at ss_cold only.

| Figure | Limit | tt before, after | ss_cold before, after | ff_hot before, after |
|---|---|---|---|---|
| startup vout_err_mv | 6 | 0.242, 0.252 | 0.132, 0.200 | 0.173, 0.202 |
| startup overshoot_mv | 30 | 6.66, 8.41 | 16.02, 2.30 | 8.86, 10.59 |
| startup t_ready_us | 20 | 16.18, 16.66 | 17.33, 17.87 | 15.44, 16.04 |
| loadstep undershoot_mv | 150 | 55.66, 52.12 | 134.68, 67.29 | 70.29, 68.64 |
| vin_ramp peak_mv, VREF present and 25 us late | 100 | , 8.41 and 8.41 | 16.39 and 16.38, 2.30 and 2.30 | , 10.60 and 10.59 |
| vin_ramp vout_err_mv, the same two cases | 6 | , 0.28 and 0.28 | 0.28 and 0.31, 0.34 and 0.36 | , 0.20 and 0.20 |
| iq ground_ua | 150 | 144.75, 147.09 | | |
| noise out_uvrms | 80 | 56.75, 56.75 | | |

The ground current rises by 2.3 uA because PBIAS is now at its settled level when the bench measures it, 21 us after EN. The bias bench shows PBIAS 2.1 mV short of its late level at READY at tt with the switch's body on VIN.
