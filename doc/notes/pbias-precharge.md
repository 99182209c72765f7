# PBIAS precharge left 45 mV short at ss_cold

The model bench showed S1B still creeping 40 us into a run at ss_cold (doc/notes/model-loadstep-settling.md). We traced it with sim/slow_settle.sp, the load-step bench at a steady 1 mA run for 120 us with CAL held as long as the sequencer holds it (`signoff sim sim/records.toml slow_settle --corner ss_cold --samples 0 -j 1 --at cal_end=14.2u`).

## Cause

During CAL the precharge diode HP sat at 0.8887 V, within 0.3 mV of the PBIAS unit diode PBR, but PBIAS itself stood at 0.9335 V. The switch XMHSP between HP and PBIAS is a PMOS with its body on VIN. At ss, -20 C and 1.8 V its source sits 0.9 V below its body, the body effect raises its threshold to about the 0.9 V of gate drive that it has, and it stops conducting about 45 mV above HP. The two 2.7 MOhm rhigh units and the 9.5 pF cap then close the gap with a time constant near 100 us at that corner. PBIAS was still 12 mV high at 120 us, so every PBIAS copy (the amplifier's tail, the second stage's pull-up, the fast path's bias) ran short of its current for the first tens of microseconds after READY. VOUT moved only 0.3 mV over that time, because the integrator holds it, but the loop was weaker. The load-step bench's step at 12 us dipped 132.4 mV at ss_cold, against 55.5 mV from the operating point.

## Fix

XMHSP now sits in its own n-well tied to HP, as the Miller switch's PMOS does. With the same run, PBIAS stood at 0.8885 V at 12 us (HP 0.8885 V), 0.8842 V at 22 us and 0.8862 V at 120 us, and S1B was within 2 mV of its final level by 40 us. The load-step bench then gave 75.4 mV at ss_cold, 62.9 mV at tt and 62.5 mV at ff_hot, and the start-up bench at ss_cold gave an enable time of 17.73 us (17.43 us before) and an output error of 0.19 mV (`signoff sim signoff/sialdo.toml loadstep|startup --corner C --samples 0 -j 1`). The planted fault with the sink half's coupling capacitor on VIN still fails the undershoot row, with 165.0 mV at ff_hot, in a patched copy with the fix.
