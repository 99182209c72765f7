# PBIAS precharge left 45 mV short at ss_cold

The model bench showed S1B still creeping 40 us into a run at ss_cold (doc/notes/model-loadstep-settling.md). We traced it with sim/slow_settle.sp, the load-step bench at a steady 1 mA run for 120 us with CAL held as long as the sequencer holds it (`signoff sim sim/records.toml slow_settle --corner ss_cold --samples 0 -j 1 --at cal_end=14.2u`).

## Cause

During CAL the precharge diode HP sat at 0.8887 V, within 0.3 mV of the PBIAS unit diode PBR, but PBIAS itself stood at 0.9335 V. The switch XMHSP between HP and PBIAS is a PMOS with its body on VIN. At ss, -20 C and 1.8 V its source sits 0.9 V below its body, the body effect raises its threshold to about the 0.9 V of gate drive that it has, and it stops conducting about 45 mV above HP. The two 2.7 MOhm rhigh units and the 9.5 pF cap then close the gap with a time constant near 100 us at that corner. PBIAS was still 12 mV high at 120 us, so every PBIAS copy (the amplifier's tail, the second stage's pull-up, the fast path's bias) ran short of its current for the first tens of microseconds after READY. VOUT moved only 0.3 mV over that time, because the integrator holds it, but the loop was weaker. The load-step bench's step at 12 us dipped 132.4 mV at ss_cold, against 55.5 mV from the operating point.

## Fix tried, and withdrawn

XMHSP was put in its own n-well tied to HP, as the Miller switch's PMOS is. With the same run, PBIAS stood at 0.8885 V at 12 us (HP 0.8885 V), 0.8842 V at 22 us and 0.8862 V at 120 us, and S1B was within 2 mV of its final level by 40 us. The load-step bench then gave 75.4 mV at ss_cold, 62.9 mV at tt and 62.5 mV at ff_hot (`signoff sim signoff/sialdo.toml loadstep --corner C --samples 0 -j 1`).

The first CI run with the change (commit a38df97, a trial of the clean clone) showed the cost. With the bias at its full current when CAL falls, the soft start at ss_cold overshot: the VIN-ramp bench peaked 96.4 and 96.7 mV above 1.2 V (row vin_ramp_peak, at most 100 mV; 22.1 mV before), and the start-up bench 87.2 mV at 18.0 us, 2.7 us after CAL fell, where VOUT rose from 0 to 0.67 V in the first 0.5 us of the soft start. tt and ff_hot stayed at 12 and 17 mV. So the weak bias at ss_cold had also been holding the soft start back. A margin of 3 mV on that row, with no mismatch run behind it, is not enough to release, and the soft start's overshoot at full bias is not traced yet, so the change was withdrawn and the switch's body is on VIN again.

We traced the overshoot with the switch in its own well, in a copy of sim/slow_settle.sp with CAL held to 14.2 us and a 30 us run that saved GATE, INP, S1A and S1B at ss_cold (run by hand through signoff sim, not kept as a record). When CAL fell at 14.2 us GATE dropped from 1.79 V to 0.90 V within 0.3 us, near its regulated 0.92 V, while INP climbed the steep start of the RC ramp. VFB lagged INP, so the first stage drove S1B to its rail: S1B stayed above 1.4 V from 14.7 to 17.8 us and the integrator wound up. VOUT swung between 1.12 and 1.28 V from 16 to 17.5 us with GATE held near 0.92 V by the fast path, and S1B then took several microseconds to fall back to its regulated level near 0.86 V. With the bias 45 mV short, the tail and the second stage carried far less current and the wind-up stayed small, which is why the bench figures were benign.

The finding stays open. The bias at ss_cold is about 45 mV short at CAL fall and settles over about 100 us after READY. VOUT moves by 0.3 mV over that time, and every row of the specification is met with it, but the loop is weaker than designed for the first tens of microseconds after READY at that corner. Mending it needs the switch in its own well together with a soft start that keeps the first stage out of saturation at full bias. The RC ramp's initial slope (about 2.6 V/us at VOUT) is the cause, and its time constant cannot grow much, because INP must settle within the 4 us phase (3.41 us at worst now). A current-driven linear ramp, or a clamp on S1B during the soft start, are the candidates.
