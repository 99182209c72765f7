# refsel soft start

The soft start is a linear ramp. SOFT, the node that INP follows through XINPSOFT, is the output of a follower OTA: a PMOS pair whose tail is one PBIAS unit (1 uA), with an NMOS mirror load and CSOFT (2.6 pF of cap_cmim) on its output. The tail is switched on only while INP is taken from SOFT (CAL_H and SSDONE_H both low) and is held at VSS otherwise. From VSS the OTA slews at its tail current into CSOFT and the gates on SOFT, so INP rises at about 0.29 V/us at tt (0.58 V/us at VOUT), against the 1.3 V/us at INP that the earlier RC charge from VREF gave at its start. The last 50 mV or so are the OTA's small-signal settling onto VREF.

VREF and VFB see gates only. While CAL_H is high XDISCHARGE holds CSOFT at VSS and the OTA is off, so VREF carries no DC current during calibration, and after SSDONE_H the OTA is off again and CSOFT floats near VREF.

## Clamp to VFB

The reference side of the pair has two PMOS in parallel: XPREF (16 units, gate on VREF) and XPFB (one unit, gate on VFB). The output side XPSOFT is diode-connected on SOFT with 17 units, so it balances the two together. The pair follows the lower of its two reference gates, so SOFT ends at the lower of VREF and VFB plus nVt ln 17 (about 100 mV in weak inversion, 120 to 160 mV in the runs below, since XPFB carries half the tail alone). When VFB collapses while INP is on SOFT, SOFT is pulled down at the slew rate to about that level above VFB, and the ramp back starts from the output. With VFB at VREF, XPSOFT's 17 units balance XPREF and XPFB exactly, so the clamp adds no offset at the end of the ramp.

During a normal soft start VFB lags INP by 20 to 30 mV, about 100 mV short of the clamp, and XPFB then takes under 5% of the tail. The clamp acts only while the tail is on, so it never acts in regulation, and VFB is loaded by one gate.

After a power-good fault the sequencer lowers SSDONE_H with CAL_H low. INP then goes back to SOFT, which is still near VREF, and the clamp brings it down to VFB at the slew rate. Once the output is released, INP ramps back to VREF at the soft-start rate.

## Sizes

| Device | Size | Reason |
|---|---|---|
| XTAIL | w=4u l=2u | one PBIAS unit, 1 uA, sets the slope with CSOFT |
| XTAILON, XTAILOFF | w=1u, w=0.5u | tail on only during the ramp, held at VSS otherwise so that it does not drift under the VREF gates |
| XPREF, XPFB, XPSOFT | l=1u, 16, 1 and 17 fingers of 4 um | weak inversion at about 60 nA a finger; the ratio sets the clamp level. Whole devices rather than m= copies, so that a mismatch run draws each by its own area |
| XMIRD, XMIRO | w=2u l=2u | XMIRO sinks the whole tail near 0.1 V when the clamp pulls SOFT down |
| XCSOFT | 40u by 40u | 2.6 pF, so the ramp lasts about 2 us and still settles within 1 mV inside the 4 us phase |

The slope follows the PBIAS current and the cap, 0.26 to 0.31 V/us over the corners. Its settling time constant in weak inversion is 2nVt over the slope (about 0.3 us), so a slower ramp would leave INP short of VREF at SSDONE_H at 85 C.

## Results

`signoff sim signoff/sialdo.toml refsel --corner tt,ss_cold,ff_hot --samples 0 -j 1` at commit 0ca1483, each range over the four crossings (-20 and 85 C, 1.8 and 3.3 V) of the corner. The clamp figures are from the cases with collapse=1 (VFB held at 0 from 10 to 14 us, SSDONE_H low from 11 to 20 us), the rest from collapse=0. In the block bench VFB follows INP through 15 kOhm and 5 pF and sits at 0 during CAL.

| Figure | Limit | tt | ss_cold | ff_hot | RC soft start (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| INP 18 ns after CAL_H falls (mV) | 100 | 67.4 to 68.6 | 62.9 to 63.5 | 72.2 to 75.2 | 57, 50, 65 |
| CAL_H fall to within 1 mV of VREF (us) | 4 | 2.48 to 2.92 | 2.67 to 3.13 | 2.30 to 2.71 | 2.66, 3.25, 2.21 |
| mean slope, 0.1 to 0.5 V (V/us) | | 0.284 to 0.289 | 0.264 to 0.268 | 0.307 to 0.314 | |
| slope spread (%) | 10 | 1.95 to 3.07 | 1.89 to 3.04 | 2.04 to 3.13 | |
| INP above VFB during the ramp (mV) | | 24.0 to 24.6 | 22.4 to 22.9 | 25.9 to 26.2 | |
| INP - VREF just before SSDONE_H (uV) | | 60 to 526 | 224 to 748 | -177 to 279 | -42, -237, -6.9 |
| peak step on INP at SSDONE_H (mV) | | 19.6 to 26.1 | 19.0 to 26.2 | 20.2 to 25.9 | 8.8, 3.9, 14.6 |
| lowest VREF pin during the ramp (mV below 0.6 V) | | 26 to 88 | 24 to 70 | 27 to 134 | 162, 147, 165 |
| input error, CAL and regulation (uV) | 50 | 0.96 to 1.39 | 0.93 to 1.35 | 0.99 to 1.43 | |
| DC current from VREF, CAL and regulation (nA) | 1 | 0.096 to 0.139 | 0.093 to 0.135 | 0.100 to 0.144 | |
| INP above VFB, VFB held at 0 (mV) | 50 to 200 | 122 to 161 | 124 to 164 | 120 to 157 | |
| VFB release until INP is within 1 mV of VREF (us) | 4 | 2.32 to 2.63 | 2.46 to 2.79 | 2.18 to 2.48 | |

The slope spread is the difference between the times from 0.1 to 0.3 V and from 0.3 to 0.5 V, against the time from 0.1 to 0.5 V. The RC column is from the per-corner decks of the earlier design at its own crossing and is given for comparison only.

## Hazards

- INP ends up to 0.75 mV above VREF at ss_cold, from the mirror's drain voltages, so the step at SSDONE_H is a little larger than before. It lasts a few nanoseconds.
- The VREF droop at CAL fall is the tail's turn-on coupling through the 16 gates of XPREF into the bench's 10 kOhm source. The top-level benches feed VREF through 1 kOhm.
- The DC current from VREF (about 0.1 nA) is the gate leakage of XPREF with its tail at VSS, against 0.03 pA before.
- After SSDONE_H, SOFT leaks down by about 13 mV at tt through XPSOFT. A power-good restart then starts INP that far below VREF, and the clamp takes it lower in any case.
