# Calibration on a rising VIN

With EN high before VIN is valid, the search can run while VIN still rises. During CAL the pass gate is held at VIN and the Miller capacitor's plate sits on S1A, and the supply feedforward capacitor reaches S1A through its 20 kOhm. Together about 7 pF carry C dVIN/dt into the first stage's mirror, which the comparator reads as offset (0.6 uA at 94 mV/us, against 76 nA a code). The code found is kept until the next enable.

## Fast ramps

The vin_ramp bench first ramped VIN from 0 to vdd in 20 us only. At ff_hot the lock-out released at about 12.5 us, with VIN near 2.1 V and rising at 0.165 V/us, and the run ended 6.99 mV high (schematic, before the fix below). The sequencer was changed so that the search waits until VGOOD has been high 80 clocks (8 us), which puts the search after the end of a 20 us ramp at every corner (doc/notes/vgood-age.md).

## Slow ramps

A slower ramp still fails. VGOOD rises once VIN passes about 1.73 V, so only a ramp that ends within about 8 us of that point is over before the first decision, about a 17 to 20 us ramp from 0 to 3.3 V. With the ramp time an at-parameter of the vin_ramp bench (ramp), `signoff sim signoff/sialdo.toml vin_ramp --samples 0 -j 8` on the tree of commit efb6740 with only the bench and its two new rows changed (loopcore extracted) gave:

| Corner | Ramp, 0 V to VIN | VOUT error at the end (mV) | Row |
|---|---|---|---|
| ff_hot (3.3 V) | 35 us | 6.74 | vin_ramp_slow_error, at most 6 |
| tt at 3.3 V | 40 us | 6.52 | vin_ramp_slow_error_3v3, at most 6 |
| ss_cold at 3.3 V | 40 us | 6.24 | vin_ramp_slow_error_3v3, at most 6 |

With VIN steady every corner ends on code 16, so the miss is the code.

## Fix

We made the sequencer wait for VIN to stop rising, rather than make the calibration blind to the slope. A blind calibration would need the Miller plate and the feedforward moved onto a dummy diode during CAL, in the drawn core and the model, and it would still see a step of VIN.

- **Slew detector in the lock-out** (cells/uvlo.spice, SLEW on VDDD). A 2.5 pF capacitor from VIN drives the node SLS, which 1 MOhm of rppd ties to a reference diode's level. A sense device of half the reference's size then carries the reference current, against an equal pull-up, only once C dVIN/dt has lifted SLS by nVt ln 2 (about 25 mV). The threshold is that offset over RC (about 2.5 us), 10 to 17.5 mV/us in the block bench below, and rppd keeps RC near constant over temperature. Two diodes clamp SLS to within a threshold of the reference, so SLEW falls within microseconds after a step.
- **Sequencer** (rtl/sialdo_ctrl.sv). A new input slew, sampled by one flop. In the bias phase the search does not start while SLEW is high, and SLEW during the search restarts it as FAULT does. Ripple on VIN can hold SLEW high, so after 4000 clocks (400 us) of waiting, longer than any ramp above the threshold takes from the lock-out's release to 3.3 V, SLEW is ignored until the next enable. SLEW does nothing once CAL has fallen, so a line step in regulation is not affected.

The detector went through these forms on scratch decks of the lock-out alone (plain ngspice with the kit's corner libraries under /tmp, not in the repository):

| Form | Thresholds found (ramps from 0 at 5 to 94 mV/us) | Why it was left |
|---|---|---|
| 2 pF into a diode, mirrored ten times against one copy of the dip detector's bias | under 10 at ss, 10 to 20 at tt, 20 to 40 mV/us at ff | the diode rectifies, so by analysis ripple whose mean rising slope passes the threshold, a few mV at 1 MHz, would hold it (not simulated) |
| 1.5 pF into 3.3 MOhm of rhigh on the reference's level, sense at a quarter of the reference | 10 to 20 at ss, 20 to 40 at tt, 40 to 94 mV/us at ff | the offset nVt ln 4 is larger in moderate inversion, and rhigh's temperature coefficient adds to the offset's |
| 0.75 pF, sense at half the reference, clamped | under 8 at ss, 8 to 14 at tt, 20 to 28 mV/us at ff; SLEW high 3.0 to 16 us after a 1.5 V step (two kinds of clamp) | still rhigh's temperature coefficient at ff |
| as above with 1 MOhm of rppd and 2.5 pF | the form kept: 30 mV of 1 MHz ripple on 1.8 V left SLEW low at tt and ff and high for 2.5 of 15 us at ss, 60 mV raised it about a third of the time | |

The uvlo block bench gained a 4 mV/us rise, a 40 mV/us rise, a 1 V step and a rise whose slope grows by 0.5 mV/us each microsecond. `signoff sim signoff/sialdo.toml uvlo --samples 0 -j 6` (schematic of the lock-out) gave, over the three corners and their temperature and supply crossings:

| Figure | Range | Row |
|---|---|---|
| SLEW high on the 1 mV/us and 4 mV/us rises or with VIN steady | never | uvlo_slew_quiet |
| SLEW high at the end of the 40 mV/us rise | every case | uvlo_slew_rise |
| SLEW high after the rise or the step ends | 4.4 to 10.5 us | uvlo_slew_release, at most 12 |
| slope of the growing rise when SLEW rises | 10.0 to 17.5 mV/us | printed only |

Against the same command on the tree of commit efb6740 (tt, ss_cold and ff_hot), the lock-out's other rows moved by at most 1% (the tap filter's time constant, 1.458 to 1.472 us at ff_hot, 27 C, 3.3 V), its VIN current not at all, and its VDDD current rose by 0.43 to 1.39 uA.

## Results

`signoff sim signoff/sialdo.toml vin_ramp --samples 0 -j 5` on the working tree with the fix, loopcore extracted:

| Case | VOUT error at the end (mV) | Before | READY after VIN reaches 1.8 V (us) | Before |
|---|---|---|---|---|
| ff_hot, 35 us ramp | 0.21 | 6.74 | 31.4 | 21.3 |
| tt, 3.3 V, 40 us ramp | 0.06 | 6.52 | 36.0 | 22.4 |
| ss_cold, 3.3 V, 40 us ramp | 0.22 | 6.24 | 38.6 | 23.8 |
| ff_hot, 20 us ramp | 0.21 | 0.79 | 25.1 | 21.6 |
| tt, 20 us ramp | 0.28 | 0.29 | 24.3 | 22.6 |
| ss_cold, 20 us ramp | 0.90 | 0.90 | 27.5 | 27.5 |

READY now rises 15.5 to 20.4 us after the end of the slow ramps. The start-up bench's cases at tt kept their figures (`signoff sim signoff/sialdo.toml startup --corner tt --samples 0`: READY 15.3 us after EN, 22.5 us with VIN stepped at time zero). A step of VIN at time zero raises SLEW for a few microseconds, which ends before VGOOD has been high 80 clocks.

Slower ramps were run at ff_hot, whose threshold is the highest, with `signoff sim signoff/sialdo.toml vin_ramp --corner ff_hot --samples 0 --at ramp=100u,200u` (33 and 16.5 mV/us, the command also repeated each with the rows' VREF cases). Both ended 0.21 mV from 1.2 V, with READY 113.7 and 212.3 us from the start, so the search started about 1.7 and 0.3 us after the ramp's end: SLEW held it through both ramps. The run was stopped before its copies at vdd=3.3, which repeat ff_hot's own VIN.

## Flow

The counter of the 400 us wait and the input's flop added 13 flops, and the stock flow's hold repair then stopped at its cap of inserted buffers (101 buffers at 0.191 ns, against the 0.2 ns repair margin of flow/config.mk). The previous design already needed 96. The repair margin is now 0.15 ns. The flow then inserted 88 hold buffers and ended with a hold slack of 0.152 ns and 536 cells on 28,181 um2 of core (`flow/run.sh && python3 scripts/flow_figures.py build/flow` on the working tree). The sign-off bar on the hold slack (at least 0 at both corners with the 5% derate) is unchanged.
