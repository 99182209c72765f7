# Current limit

A 1 Ohm short of 20 us at 1 mA drew 33, 80 and 143 mA at ss_cold, tt and ff_hot, and at its release the wound-up integrator lifted VOUT to 1.78, 2.47 and 3.03 V (review row R4). loopcore now holds a current limit of its own (cells/limit.spice, instance XLIM), drawn with the rest of the core.

## Design

| Port | Use |
|---|---|
| VIN, VSS | supplies |
| GATE | gate of the pass replica |
| VOUT | bias of the replica's cascode |
| S1B | the node the limit pulls down and, after a release, clamps |
| NBIAS | threshold, cascode bias and clamp level shift |
| PBIAS | clamp reference and arming current |
| EN_H | everything off while low |

- **Replica.** XMR (w=5u l=0.5u) is 1/200 of the pass device, with its gate on GATE and its source on VIN. A cascode (XMC, w=20u) holds its drain near VOUT, biased by XMB, a PMOS diode from VOUT with an NBIAS unit below it. In a short the cascode's gate falls to VSS and the replica's drain sits 1.3 to 1.5 V above VSS, so at 1.8 V the replica keeps about 0.5 V across it against the pass device's 1.8 V, and the limit at ss_cold stays within 7% of the one at tt. The bias block's NADAPT replica is not used (review row P2).
- **Threshold.** The replica current flows into SENSE, where XMTH (75 NBIAS units, 75 uA) sinks it. Below the limit XMTH is in triode and holds SENSE within about 30 mV of VSS.
- **S1B sink.** Above the threshold the excess flows into the diode XMDX and is mirrored with a gain of two by XMS out of S1B, so the second stage sinks less and GATE rises. In a short S1B must give up the whole 30 uA tail, so the replica carries about 90 uA (75 + 15) at the limit, about 18 mA of pass current. S1B stays at the level that carries the limit current (1.14 to 1.23 V) instead of winding up to its rail.

- **S1B clamp.** XMCL, a PMOS from S1B to VSS, conducts once S1B passes CREF, the gate voltage of a long NMOS (XMRN, w=0.5u l=7u) at 2 uA, so the clamp follows the second stage's threshold. A level shift (XMPD, XMPN) sets its gate. The next section gives the reason and the length of XMRN.
- **Arming.** The clamp is off (its gate held at VIN by XMPU) until the limit has acted. SENSE then pulls ARMN low, and XMAC charges ARM, a 0.9 pF gate cap (XMCA). ARM is discharged by about 50 nA, so the clamp stays armed for about 20 us after the limit lets go. The clamp's reference (XMRP, two PBIAS units) is switched in only while ARM is high (XMRSW, through the inverter XMIBP and XMIBN).

In regulation the block draws the replica current (0.5 uA at 0.1 mA) and the cascode bias (1 uA). While EN_H is low, SENSE and ARM are held at VSS and ARMN at VIN, so S1B sees neither the sink nor the clamp.

## Release and the S1B clamp

With the limit alone VOUT peaks at 1.209 and 1.220 V at tt and ff_hot after the release, but at 1.773 V at ss_cold, where it rings between 0.6 and 1.8 V for about 2.5 us (commit 3bbad40 of the limit's branch, same command as in section Results).

The cause is the fast path, not the limit. A release lifts VOUT by 1.2 V within tens of nanoseconds. The fast path's coupled node XN follows it to about 1.2 V above its rest and needs microseconds to return through its 300 kOhm. Its source half then sits in saturation and drives GATE up with 0.8 to 2 mA, and it no longer damps the loop. As soon as GATE rises the replica current falls below the threshold, the limit lets go of S1B, and the tail charges Cm. At ss_cold the second stage can outpull the saturated fast path (S1B at 1.4 to 1.6 V, 0.8 to 1.1 mA in XM2), so the error amplifier alone drives the pass device, and an integral loop without its proportional path rings. At tt and ff_hot the fast path wins and VOUT climbs back from below.

We tried a clamp of S1B inside the limit block, all on the schematic with the short bench.

| Attempt | ss_cold result |
|---|---|
| Ideal clamp of S1B (a B-source) at 1.30 V | dead regulator at the operating point |
| PMOS clamp of S1B with its gate at a fixed 0.55 V (S1B held near 1.54 V) | rings, peak 1.73 V |
| the same at 0.35 V and 0.25 V (S1B near 1.42 and 1.35 V) | peak 1.201 and 1.202 V, recovery about 6 and 8 us |
| tracking clamp, MRN l=5u / 7u / 8u / 10u / 12u / 16u | peak 1.200 / 1.200 / 1.201 / 1.297 / 1.618 / 1.760 V, recovery 9.9 / 8.0 / 7.0 / 5.4 / 4.2 / 2.8 us |
| tracking clamp, always on (l=7u) | met the short's rows, but see below |
| the same, armed by the limit (commits 7b094fb and a4ae150) | met the short's rows, but see below |

The tracking clamp is a PMOS from S1B to VSS whose gate follows a long NMOS diode (w=0.5u, the length above) at 1 uA through a PMOS level shift. The window at ss_cold is narrow. A clamp above about 1.5 V lets the ring through, and one below about 1.35 V keeps VOUT below its band for close to 10 us. With l=7u S1B rose to at most 1.50 V after a release at ss_cold (1.61 and 1.65 V at tt and ff_hot) and XM2 sank at most 0.9 mA there.

With the clamp always on (commit a4f361c), the sweep of the benches below at that commit showed two faults. The soft start also pushes XN above its rest, so the clamp held S1B at 1.23 V during the ramp and VOUT crept up at 0.1 V/us. At ss_cold READY rose with VOUT at 1.0 V, and the ground current, read 4 us later, was 204 uA against 112 uA before. The rejection at DC also fell from 80 to 54 dB at ff_hot and 1.8 V, which we put down to the clamp conducting a little near S1B's 5 mA level. Arming the clamp from the limit (commit 7b094fb) restored the rejection, but the load step at ss_cold then settled in 3.9 us against 3 us, and the ground current at ss_cold was still 189 uA. ARMN had no pull-up while PBIAS was still at VIN, so at the operating point with EN low it could sit low, and ARM charged as soon as EN_H released it. The clamp was then armed from every enable and held S1B through the soft start. A PMOS holding ARMN at VIN while EN_H was low (commit a4ae150) fixed that. At that commit the short's rows were all met (17.4 to 18.7 mA, at most 1.211 V, at most 7.8 us, loopcore extracted) and so were those in section Rows the limit can touch. `signoff sim signoff/sialdo.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 2` then showed two more faults:

- At ff_hot the start-up deck found no operating point (gmin and source stepping and the transient operating point all failed), so rows regulation, enable_time and trim_residual have no value there. With the clamp and its arming taken out of the netlist the same deck converges, and with only the clamp's series switch removed it still fails, so the cause lies in the clamp, its reference or its arming. We did not find it.
- At ss_cold with 0.8 uA planted on S1B, VOUT jumped to 0.36 V at the end of calibration and then crept up at 0.1 V/us, as with the armed clamp, and READY came at 23.3 us (17.3 us in the case without the planted current). Most likely the surge at the end of calibration trips the limit for a moment and arms the clamp. We did not probe it. Arming only after the limit has acted for a microsecond or so (a current-limited charge of ARM) would be the next step.

The limit's branch took the clamp and its arming out again (commit 3bbad40). In the integrated tree, with the linear soft start, the new sequencer and the clamp as at commit a4ae150, neither fault appeared in a full `signoff run signoff/sialdo.toml -j 8` at commit a767653: the start-up deck found its operating point in every case at ff_hot, and with 0.8 uA on S1B READY came 15.3 us after EN at every corner. VOUT still crept during the soft start at tt with the offset on S1B (0.2 V/us from 0.57 V, VOUT within 1% 13.96 us after EN against 11.65 us without the offset), so the clamp did arm there. We kept the clamp and changed one thing:

- The clamp's reference draws only while the clamp is armed (XMRSW). This also takes 2 uA out of the ground current, and the start-up deck at ff_hot found its operating point in every case with it.

We also tried charging ARM from one PBIAS unit (XMAQ in series with XMAC), so that only a limit lasting about a microsecond would arm the clamp. In the CI run of be7c135 the loop-gain bench then found no operating point at ss_cold (gmin and source stepping and the transient operating point all failed on the ninth of its operating points), so the locked phase-margin rows had no value. The node between the two devices floats while the clamp is disarmed. With XMAC's source back on VIN the same bench passes at ss_cold (`signoff sim signoff/sialdo.toml loopgain --corner ss_cold --samples 0`, scratch copy of be7c135 with the change, 62.8 and 64.5 deg). The clamp therefore still arms on the surge at the end of calibration in the start-up case with 0.8 uA planted on S1B at tt, where VOUT creeps during the soft start but is within 1% 14 us after EN, inside every row (open point below).

A clamp of XN from above (review row F3) would remove the cause of the ring, and may let the S1B clamp go.

## Results

From `signoff sim signoff/sialdo.toml short --corner tt,ss_cold,ff_hot --samples 0 -j 3` on 2026-12-25 on the tree of commit be7c135 (the 37 us bench, and ARM charged through XMAQ, which arms the clamp within the 20 us short as XMAC alone does), loopcore extracted:

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| short_ma (mA) | 17.58 | 18.91 | 17.86 | 12 to 25 |
| short_peak_ma (mA) | 228 | 245 | 218 | printed only |
| release_peak_v (V) | 1.203 | 1.200 | 1.211 | at most 1.26 |
| recover_us (us) | 3.93 | 7.93 | 1.56 | at most 10 |
| vout_op_err_mv (mV) | 0.28 | 0.39 | 0.20 | at most 24 |

With the limit alone (commit 3bbad40 of the limit's branch) the release peaked at 1.209, 1.773 and 1.220 V and VOUT was back in 1.33, 2.70 and 1.52 us. The clamp costs recovery time at ss_cold, where VOUT returns from below.

The peak in the short lasts under 1 ns at its onset, before the limit can act. The current then dips to about 1 mA while the fast path recovers and reaches the limit level within about 150 ns. A clamp of GATE for that peak is a later change (review row F2).

The planted fault tests/faults/limit_replica_tenfold.patch (the replica at w=50u) was applied to scratch copies of commits a4f361c and a4ae150 and run with the same command: short_ma was 1.29, 1.74 and 1.32 mA, and 1.13, 1.75 and 1.20 mA, at tt, ss_cold and ff_hot, so row short_current fails at every corner. The replica, threshold and sink are the same at commit 3bbad40, where the fault was not rerun. Under the fault a corner ran for up to 7 minutes on the shared machine against about a minute without it, so the bench has a ten-minute time-out.

`signoff run signoff/loopcore.toml -j 2` at commit 3bbad40 ends in SIGNOFF PASS (DRC clean, LVS matched), and `python3 scripts/rulecheck.py build/gds/loopcore.gds --cell loopcore` is clean. The drawn core grew from 53,465 to 64,523 um2. At commit a4ae150 extraction put 165 fF of wiring on S1B against 129 fF before.

## Rows the limit can touch

From `signoff sim signoff/sialdo.toml loadstep loopgain iq line_step psrr --corner tt,ss_cold,ff_hot --samples 0 -j 2` on 2026-12-25, loopcore extracted, before the change (commit 8ce402c) and at commit a4ae150, which differs from the final one only by the clamp, off in these benches. At commit 3bbad40 only the ground current, the load step and the ff_hot start-up were rerun (below). Each cell gives tt / ss_cold / ff_hot.

| Figure | Before | After | Row |
|---|---|---|---|
| Ground current at 0.1 mA (uA) | 144.75 / 111.95 / 149.30 | 146.80 / 113.29 / 152.49 | at most 150, at tt |
| Undershoot, 0.1 to 5 mA in 1 us (mV) | 55.66 / 134.68 / 70.29 | 55.85 / 99.87 / 70.65 | at most 150 |
| Settling (us) | 1.011 / 1.033 / 1.014 | 1.012 / 1.026 / 1.015 | at most 3 |
| Phase margin at 0.1 mA (deg) | 63.86 / 62.62 / 64.36 | 63.75 / 62.71 / 64.02 | at least 45 |
| Phase margin at 5 mA (deg) | 63.75 / 64.20 / 62.10 | 63.65 / 64.23 / 61.84 | at least 45 |
| Lowest phase margin, 0.1 to 5 mA (deg) | 63.75 / 62.62 / 61.61 | 63.65 / 62.71 / 61.02 | at least 45 |
| Line step at 0.1 mA, rise / fall (mV) | 6.42 / 8.09, 6.62 / 8.42, 6.09 / 7.59 | 6.43 / 8.12, 6.61 / 8.41, 6.10 / 7.66 | at most 60 |
| Line step at 5 mA, rise / fall (mV) | 9.40 / 11.11, 9.87 / 11.59, 8.92 / 10.84 | 9.18 / 11.11, 9.62 / 11.56, 8.83 / 10.91 | at most 60 |
| Rejection at DC, VIN 1.8 V (dB) | 90.05 / 111.05 / 80.01 | 88.07 / 88.64 / 79.79 | at least 50 |
| Rejection at 100 kHz, VIN 1.8 V (dB) | 45.35 / 43.74 / 47.23 | 45.41 / 43.81 / 47.28 | at least 20, stretch 30 |
| Lowest rejection, VIN 1.8 V (dB) | -4.35 / -3.98 / -4.96 | -4.30 / -3.92 / -4.91 | at least 0 (open) |
| VOUT error at the rejection bench's operating point (mV) | 1.96 / 1.83 / 2.18 | 1.96 / 1.83 / 2.18 | at most 24 |

The ground-current row holds at tt only. At ff_hot the figure was already 149.3 uA and is 152.5 uA at commit a4ae150.

The undershoot at ss_cold fell from 134.7 to 99.9 mV. That bench starts from EN low, and its ss_cold figure depends on how far the bias has settled at the step (review row R14). The limit adds gate load on NBIAS (XMTH), which may be the cause, but we did not isolate it.

The limit stays off in the load step and at 5 mA with VIN at 1.8 V. The settling and line-step figures at 5 mA are unchanged, and in the schematic load step at ss_cold SENSE stays at 26 mV at 5 mA (0.19 V for a moment at the enable).

At commit 3bbad40 (the limit alone) we reran the following, loopcore extracted, with `signoff sim signoff/sialdo.toml iq loadstep --corner tt,ss_cold --samples 0 -j 1` and `signoff sim signoff/sialdo.toml startup --corner tt` (and `--corner ss_cold`, `--corner ff_hot`) `--samples 0 -j 1`.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Ground current at 0.1 mA (uA) | 144.72 | 112.19 | not rerun | at most 150, at tt |
| Undershoot (mV) | 55.86 | 99.63 | not rerun | at most 150 |
| Settling (us) | 1.012 | 1.026 | not rerun | at most 3 |
| Start-up output error at 1 mA (mV) | 0.246 | 0.129 | 0.178 | at most 6 |
| Enable to READY with VOUT within 1% (us) | 16.18 | 17.34 | 15.44 | at most 20 |
| Trim residual (LSB) | -0.28 | -0.15 | -0.20 | -1 to 1 |
| Start-up with 0.8 uA planted on S1A / S1B, output error (mV) | 0.49 / 0.03 | 0.24 / 0.50 | 0.55 / 0.24 | at most 6 |

The ground current at tt is 144.72 uA against 144.75 uA before, although the replica and the cascode bias should add about 1.5 uA. We did not trace the difference. Loop gain, line step and supply rejection were not rerun at this commit.

## DC bench for the planted fault

Under the planted fault a short-bench run took about 7 minutes against under a minute without it, and the fault's three corners cost 21 minutes of the CI run of be7c135's simulation time. benches/blocks/limit_dc.sp takes the same short at DC: loopcore, its bias and the pass device into 1 Ohm with INN on VFB, as the model's fit of the limit does, and row limit_dc_current holds the current to 12 to 25 mA at every corner and at the temperature and supply crossings. `signoff sim signoff/sialdo.toml limit_dc --corner tt,ss_cold,ff_hot --samples 0 -j 2` on 2026-12-25 (tree of be7c135 with the bench added) gave 17.9 to 19.9 mA over the twelve cases, within 1.2 mA of the transient short's mean, in seconds. The planted fault now aims at that row. On a scratch copy with the patch applied and the layout redrawn, the same bench at 27 C and 2.5 V gave 1.83 to 1.84 mA at the three corners, so the row fails.

## Open points

- The S1B clamp is there because the fast path saturates after the release (section Release and the S1B clamp). A clamp of XN from above (review row F3) may let it go, and would shorten the recovery at ss_cold (7.9 us against 10 us allowed).
- The bench takes the 1 Ohm short from the regulated operating point with SSDONE high, so the soft-start clamp and the power-good restart of the architecture are not in it.
- C(S1B) grows by the wiring to the limit and the drains of XMS and XMCL. Row first_strobe_settled (open) reads 44 to 70% at the three corners with it.
- The clamp arms on the surge of pass current as GATE is released at the end of calibration when an offset is planted on S1B at tt, and VOUT then creeps at about 0.2 V/us in the soft start (within 1% 13.96 us after EN against 11.65 us without the offset, full run at commit a767653). Every row holds, but the arming should need the limit to act for longer than that surge, without a floating node.
