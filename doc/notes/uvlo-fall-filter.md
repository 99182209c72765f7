# uvlo fall filter and VDDD copy

The lock-out now lets a fault pass to VGOOD_H only once it has lasted for a set time, and VGOOD copies VGOOD_H in both directions.

## Design

GOOD, the NOR of the two comparators' fault lines, is inverted to TRIP. While GOOD is high, a PMOS (w=1u l=1u) holds DELAY, a 2 pF MIM cap, at VIN. When GOOD falls, an NMOS at the ground end of a 1.2 MOhm rppd string lets DELAY decay, and a stacked CMOS inverter of hv devices reads it (first a Schmitt stage, see Operating point below). Three inverters follow, giving VGOOD_H and VGOODB_H, which still drives the hysteresis switch of the divider. Once GOOD rises again, DELAY is recharged in about 0.2 us, so the release stays prompt and the delay after a rising VIN is left to the sequencer.

The architecture (section Supply edges, overload and power good) plans a cap discharged by a current from the lock-out's own bias. We used a resistor instead. The bias is set by rhigh from VIN, and at VIN 1.2 V its current spreads by a further factor of 1.4 over the corners on top of rhigh's own spread, because PB sits 0.45 V above ground at ss_cold and 0.63 V at ff_hot. rppd has under a tenth of rhigh's temperature coefficient and a narrower corner spread. The decay starts from VIN and the inverter's level scales roughly with VIN, so the delay is set mainly by R and C.

A second divider (15 rhigh units of l=150u, 7 below the tap, no cap) drives a third PMOS in the VIN comparator's pair, on the tap side. Below about 1.29 V it takes the tail current, so a deep dip reaches the comparator without waiting for the tap filter. Its own RC is an estimated 0.2 us.

VGOOD is taken from an inverter on VDDD whose hv gates sit on VGOOD_H, followed by the lv inverter as before. VGOOD_H is high only above the trip level, which is above the highest VDDD (1.32 V), so the hv PMOS is then off and no static current flows. With VIN absent VGOOD_H is low, so VGOOD stays low. The 60 nA pull-up is gone.

## Bench

The block bench continues after its VREF check. VREF returns at 1142 us, then VIN steps between 1.8 and 3.3 V, dips to 1.2 V for 0.5 us and for 5 us, and finally steps to 1.2 V for 15 us, all with 100 ns edges. The new figures come from minima and integrals, which exist in every run, so a missing crossing gives a failing value rather than no value.

| Figure | Meaning |
|---|---|
| step_low_frac | lowest VGOOD_H over VIN during the steps |
| dip_short_trip, dip_long_trip | 1 if VGOOD_H went below half VIN during the 0.5 us or the 5 us dip |
| fall_filter_us | time from VIN crossing 1.42 V on the step to 1.2 V until VGOOD_H falls below half VIN (no row) |
| filter_own_us | the part of fall_filter_us after GOOD has fallen, the filter's own delay |
| copy_skew_ns | longest time VGOOD_H and VGOOD disagree at their half levels, on both edges of the long dip and of the step |
| vgood_low_max_v | highest VGOOD while VIN ramps from 0 to 1.69 V with VDDD up |

A run of all 18 cases takes about a minute on two workers.

## Results

From `signoff sim signoff/sialdo.toml uvlo -j 2` on 2026-12-25 on the schematic (18 cases), range over the six temperature and VIN cases of each corner:

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| rise_v (V) | 1.732 to 1.733 | 1.734 to 1.735 | 1.730 to 1.731 | 1.70 to 1.75 |
| fall_v (V) | 1.425 to 1.441 | 1.422 to 1.439 | 1.428 to 1.444 | 1.35 to 1.50 |
| vref_fall_v (V) | 0.338 to 0.411 | 0.344 to 0.415 | 0.330 to 0.414 | 0.3 to 0.5 |
| filter_us | 1.88 to 2.40 | 2.57 to 3.28 | 1.28 to 1.64 | at least 1 |
| ivin_ua at 3.3 V | 1.35 to 1.72 | 1.08 to 1.37 | 1.81 to 2.30 | at most 3 |
| vgood_low_max_v (V) | under 1e-6 | under 1e-6 | 6.2e-6 | at most 0.2 |
| step_low_frac | 0.998 | 0.998 | 0.998 | at least 0.5 |
| dip_short_trip | 0 | 0 | 0 | 0 |
| dip_long_trip | 1 | 0 in 3 of 6 | 1 | 1 |
| fall_filter_us | 3.97 to 6.64 | 5.18 to 9.84 | 2.98 to 4.64 | |
| filter_own_us | 1.69 to 2.03 | 2.16 to 2.72 | 1.33 to 1.52 | 1 to 3 |
| copy_skew_ns | 1.5 to 1.8 | 2.5 to 3.0 | 0.9 to 1.0 | at most 100 |

The static current rose from 1.61 to 2.30 uA at ff_hot, 85 C and 3.3 V, mostly for the second divider. VDDD draws under 1 nA.

The filter itself meets 1 to 3 us in every case. The whole delay from the VIN step does not, because the comparators take 1.7 to 7.1 us at VIN 1.2 V to lower GOOD, longest at ss_cold, -20 C and 3.3 V. Three effects add up there:

- After VIN falls, PB is held above its new level by the capacitance of its own 9 MOhm resistor, so every tail and load is off for about 1 us.
- At ss_cold and 1.2 V the VIN comparator's tail source keeps only 10 to 20 mV, so it is starved and its output moves only as the filtered tap falls.
- The fault line rises through a quarter-unit load, which takes about 1.5 us at ss_cold, where a unit is about 10 nA at 1.2 V.

The row uvlo_fall_filter holds the filter's own delay, which the plan asks for, and is met. The whole delay from the VIN step is printed without a row, because the locked tap filter alone takes over 1 us. The dips to 1.2 V trip too late at ss_cold (5.1 to 7.1 us against the 5 us dip), so uvlo_dip_long stands on the pending list. Meeting them needs a bias that does not collapse at 1.2 V and a VIN comparator whose input stage works there, which is a change to the bias and comparators rather than to the filter.

`signoff sim signoff/sialdo.toml vin_ramp --corner ff_hot --samples 0 -j 2` of 2026-12-25 meets its three rows with this design (see the note on the uvlo output stage for the figures). `signoff sim signoff/sialdo.toml psrr --corner tt,ss_cold,ff_hot -j 2` of the same day still finds the regulator's operating point by dynamic gmin stepping at every corner, with VOUT within 2.4 mV of 1.2 V.

## Failures on the way

The figures of the first two items are from ngspice runs outside signoff (the divider alone at tt, and the cell on a VIN step at ss_cold, -20 C, 3.3 V), the others from `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot -j 2` runs, all of 2026-12-25 and on the earlier versions.

- A fast divider of 13 units of l=250u (8.8 MOhm) reached only 63% of a step from 3.3 to 1.2 V after 0.42 us, and 0.6 V after 1.07 us. rhigh's own capacitance dominates, so the units were shortened to l=150u.
- MIM caps across the fast divider (0.28 and 0.33 pF) made FAST jump to 0.62 V, after which the divider's inner nodes discharged into it and lifted it to 0.70 V, with 1.3 us to settle. They were removed.
- A 0.4 pF cap from PB to VIN let the bias follow VIN steps, but on the bench's 0.13 V/us ramp it carried about 50 nA, held the bias off and left NB low, so the NOR's guard opened and VGOOD_H followed VIN from 0.8 V. It was removed, which leaves the 1 us of dead bias described above.
- A four-unit sink from NB with an NMOS read stage against a quarter-unit load read DELAY near 0.2 V at ss_cold, because the load slews LATE at about 2.4 nA. The stage also needs the bias to pull LATE up, and while the PB cap above held the bias off, LATE floated at a third of VIN and read as good. The CMOS Schmitt stage, which needs no bias, replaced it.
- With the discharge switch between DELAY and the resistor, the switch dropped 0.8 V at ss_cold and 1.2 V, and the filter took 3.54 us at ss_cold, -20 C against 0.82 us at ff_hot, 85 C. With the switch at the ground end and 1.3 MOhm of rhigh with 0.9 pF, it took 1.81 and 0.51 us, still a spread of 3.6. The 1.2 MOhm rppd string with 2 pF brought it to 2.0 (1.33 to 2.72 us).
- A recharge PMOS of w=2u l=0.45u stopped four of 18 cases with 'timestep too small' at the release, when it charged DELAY in nanoseconds inside the hysteresis loop. w=1u l=1u recharges in about 0.2 us and every case runs.
- One-unit loads on LOWVIN and LOWREF cut the comparators' delay by 0.5 to 1.3 us and met dip_long_trip in all but ss_cold, -20 C, 3.3 V. One case then stopped with 'timestep too small', and the quarter units are what lets the regulator's operating point converge (see the note on the operating point with the lock-out), so we kept them.
- Widening the VIN comparator's pair from w=4u l=2u to w=8u l=1u, for about 40 mV less Vsg at VIN 1.2 V, shortened the comparators' delay at ss_cold and -20 C only from 5.1 to 4.6 us at 1.8 V and from 7.1 to 6.4 us at 3.3 V, and lengthened it slightly at tt and ff_hot, so the pair was kept.

## Long dips

The row uvlo_dip_long asks VGOOD_H to fall on a 5 us dip of VIN to 1.2 V at every corner. With the design above it does not at ss_cold, -20 C (1.8 and 3.3 V) and 27 C, 3.3 V. The caps later added across the fast divider for the FAULT line's dip detector make FAST follow VIN faster, and the row is now missed only at ss_cold, 3.3 V, -20 C and 27 C (doc/notes/uvlo-fault-line.md). We made three attempts on the cell, and none met every row, so the cell stays as described above and the row stays on the pending list.

Every attempt was run with `signoff sim signoff/sialdo.toml uvlo --corner ss_cold -j 2`, the last two also at tt and ff_hot, all on 2026-12-25 on the schematic with the attempt's cell over commit 81f0250. The node waveforms and the bias-branch figures below are from ngspice runs outside signoff of the same bench and corner decks, and of the bias branch alone (its diode, resistor, one unit copy and a four-unit load).

### Where the time goes

The VIN step to 1.2 V at ss_cold, -20 C, 3.3 V shows the order of events. Times are from the start of the VIN edge.

| Event | Today | Second attempt |
|---|---|---|
| PB within 50 mV of its level at 1.2 V | 2.7 us | 0.2 us |
| FAST below VREF | 0.9 us | 0.9 us |
| HIGHVIN below 0.5 V | 5.6 us | 1.7 us |
| GOOD low | 7.2 us | 1.9 us |
| VGOOD_H below half VIN | 9.9 us | 4.6 us |

- PB is held up for almost 3 us, not 1 us. The three bias resistor sections carry about 48 fF at each end to ground, and the bias-branch run gives no unit current at all for 2 us after a fall from 3.3 V (table below).
- At 1.2 V FAST settles only 40 mV below VREF, so it crosses VREF after more than three time constants of its divider (0.29 us at ss_cold).
- The tail keeps 12 mV and the pair carries about 4 nA, so HIGHVIN falls at about 0.3 V/us.
- LOWVIN rises at about 0.4 V/us through the quarter-unit load, and the NOR turns over near 0.7 V.

We also found that the VIN comparator draws its tail current in the good state. HIGHVIN has no sink but the mirror, so XMREF1 runs in triode at the level of the tail and the tail current is split evenly between the two sides, with TAIL1 near 2.4 V at VIN 3.3 V. Every unit added to the tail, and every copy of the tap side's current, therefore costs its full current in the uvlo_current row.

### Bias branch after a fall and on the power-up ramp

Unit current at ss_cold (nA), after VIN falls from 3.3 to 1.2 V in 100 ns and while VIN ramps from 0 at 0.13 V/us. The settled value at 1.2 V is 9.8 nA, and 6.0 nA at 1.0 V.

| Resistor | Diode (units) | 0.5 us after the fall | 1 us after the fall | At VIN 1.0 V on the ramp |
|---|---|---|---|---|
| 3 x l=1000u, bulk VSS (today) | 4 | 0 | 0 | 8.6 |
| 3 x l=1000u, bulk VIN | 4 | 30 | 17 | 0.8 |
| 6 x l=500u, top two at VIN | 4 | 2.1 | 5.3 | 4.5 |
| 3 x l=670u, top one at VIN | 6 | 6.3 | 9.4 | 5.9 |
| 3 x l=500u, bulk VSS | 8 | 0 | 9.1 | 6.6 |

A resistor bulk at VIN lets PB follow a fall, but on a rising ramp the same capacitance lifts PB and starves the bias. Today's design gets a boost from the ramp instead, which helps to hold GOOD low at power-up. The l=670u string with its top section over an n-well at VIN keeps the bias near its DC value on the ramp and alive within 0.5 us of a fall, for two more units of current at 3.3 V. The cell as it stands holds VGOOD_H under 0.025 V (ff_hot, 85 C) on a 1 mV/us ramp from 0 to 1.45 V, so a bias at its DC value is enough at power-up.

### Attempts

- First attempt. All three bias resistor sections had their bulk at VIN, the tail was two units and XMTAP, XMFAST and XMREF1 were w=16u l=1u. At ss_cold dip_long_trip was 1 in all six cases, but on the power-up ramp VGOOD rose to 1.08 V and VGOOD_H to as much as 1.32 V in all six (row uvlo_low_vin, at most 0.2 V). The bias fell to a seventh of its DC value on the ramp, NB was still at 0.28 V when VIN passed 1.04 V, the NB guard opened while the loads were weak, and GOOD rose. At -20 C and 3.3 V, GOOD fell only 0.25 us before VIN returned, and the trip came from the hazard described below.
- Second attempt. The bias string was 3 x l=670u with its top section at VIN and a six-unit diode, the tail four units, and XMTAP, XMFAST and XMREF1 w=8u l=0.5u, which carry about 30 nA at Vsg 0.6 V at ss_cold against 1.3 nA for w=4u l=2u. An NMOS copy of MIR1, a PMOS diode and a PMOS copy pushed the tap side's current into LOWVIN. Every row was met at ss_cold, and VGOOD_H fell within the dip in every case that ran. At ff_hot, 85 C, 3.3 V the cell drew 3.23 uA (row uvlo_current, at most 3 uA), because the larger tail and the push mirror draw what we estimate at nine units in the good state. One case (ff_hot, 27 C, 3.3 V) stopped with 'timestep too small' at node VREF at the release after the long dip.
- Third attempt. As the second, with a three-unit tail and the push mirror replaced by one PMOS (w=0.5u l=1u) from TAIL1 to LOWVIN with its gate on HIGHVIN. It is off while HIGHVIN sits at the tail in the good state, so it costs nothing there, and it hands the tail current to LOWVIN once HIGHVIN falls. TAIL1, MIR1 and HIGHVIN got 2 fF wire loads. Every figure that was measured met its row, and the current at ff_hot, 85 C, 3.3 V came down to 2.70 uA. Three of the 18 cases stopped with 'timestep too small', so every row reads as not measured and the attempt fails.

The three failed cases of the third attempt are:

| Case | Time (us) | Node | Event |
|---|---|---|---|
| ss_cold, 27 C, 3.3 V | 1001.7 | HYS1 | Schmitt stage flipping after the VREF check trips |
| ff_hot, -20 C, 3.3 V | 1252.4 | VREF | VGOOD_H falling on the step to 1.2 V |
| ff_hot, 85 C, 1.8 V | 862.0 | VREF | release on the 10 us rise of VIN |

All three sit at an edge of VGOOD_H, and two name VREF, which now drives a w=8u l=0.5u gate. A run of the first case outside signoff with a shorter stop time passed the same instant, so the failure depends on the step history. We have not found its cause.

Third attempt, ranges over the cases that ran (tt 6 of 6, ss_cold 5 of 6, ff_hot 4 of 6):

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| rise_v (V) | 1.728 to 1.729 | 1.730 | 1.727 to 1.728 | 1.70 to 1.75 |
| fall_v (V) | 1.428 to 1.443 | 1.425 to 1.442 | 1.430 to 1.445 | 1.35 to 1.50 |
| vref_fall_v (V) | 0.338 to 0.411 | 0.344 to 0.404 | 0.352 to 0.409 | 0.3 to 0.5 |
| filter_us | 1.90 to 2.42 | 2.58 to 3.30 | 1.30 to 1.64 | at least 1 |
| ivin_ua at 3.3 V | 1.58 to 2.02 | 1.25 to 1.61 | 2.35 to 2.70 | at most 3 |
| vgood_low_max_v (V) | under 1e-6 | under 1e-6 | 6.2e-6 | at most 0.2 |
| step_low_frac | 0.998 | 0.997 to 0.998 | 0.998 to 0.999 | at least 0.5 |
| dip_short_trip | 0 | 0 | 0 | 0 |
| dip_long_trip | 1 | 1 | 1 | 1 |
| fall_filter_us | 2.51 to 3.39 | 3.24 to 4.83 | 2.06 to 2.28 | |
| filter_own_us | 1.68 to 2.02 | 2.14 to 2.68 | 1.32 to 1.51 | 1 to 3 |
| copy_skew_ns | 1.4 to 1.6 | 2.6 to 3.0 | 0.8 to 0.9 | at most 100 |

The best figure reached is dip_long_trip = 1 in every case that ran, with the comparators lowering GOOD at most 2.15 us after VIN crosses 1.42 V (ss_cold, -20 C, 3.3 V) against 7.1 us today. On the step, which matches the dip up to its end, VGOOD_H then falls 4.83 us after that crossing, about 0.1 us before VIN starts to return. `signoff sim signoff/sialdo.toml vin_ramp --corner ss_cold --samples 0 -j 2` with the third attempt's cell met its three rows (peak 16.1 to 16.4 mV, error 0.29 to 0.31 mV, ready_early 0, for VREF present from the start and late by 25 us).

### Hazard at the return of VIN

When VIN steps up while GOOD is low, DELAY stays where the discharge left it and the Schmitt stage's level rises with VIN, so VGOOD_H falls at once, whatever part of the filter time has passed. In the first attempt at ss_cold, -20 C, 3.3 V, GOOD fell 0.25 us before the end of the long dip, DELAY was still at 1.1 V, and VGOOD_H dropped to 3 mV for about 50 ns as VIN rose to 3.3 V. A fault that is pending when VIN steps up therefore bypasses the fall filter. The short dip is safe today only because the comparators have not lowered GOOD by the time VIN returns. In the second attempt at ff_hot, 85 C, 3.3 V, HIGHVIN had fallen from 1.2 to 0.63 V by the time VIN returned, with LOWVIN still low. A faster fault path needs this fixed in the filter first, for example by recharging DELAY or holding the Schmitt stage's level while VIN rises.

### The hazard measured, and three attempts

We measured the hazard on the cell as it stands (2026-12-25, `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot -j 4` in a scratch checkout of commit 45166eb, whose uvlo block bench had nine more dips of VIN to 1.2 V appended, held for 1.5 to 9.5 us in steps of 1 us, 20 us apart, with 100 ns edges). For each dip the bench took VGOOD_H and GOOD at the dip's end and integrated VGOOD_H's low time over the 3 us that follow. At every corner at least one dip ended with GOOD low and VGOOD_H still high, as intended, and after each such dip VGOOD_H fell as VIN returned:

| VIN after the dip | Low time of VGOOD_H after a dip that ended with the fault pending |
|---|---|
| 3.3 V | 60 to 943 ns |
| 1.8 V | 2.3 to 6.0 us, since at 1.8 V the comparators release only once the filtered tap has risen past VREF |

The case ff_hot, -20 C, 1.8 V stopped with 'timestep too small' at node VREF at 1411.9 us, as VGOOD_H rose again after the seventh dip.

First attempt: the 2 pF of DELAY taken to VIN in place of VSS, so that the filter's state is VIN less DELAY and a rise of VIN lifts DELAY with the stacked inverter's level. At 3.3 V the low time after a pending dip fell to 0 (6.6 ns at ff_hot, -20 C). At 1.8 V GOOD stays low for about 1 us after VIN returns, the filter then runs out, and VGOOD_H falls 0.15 to 2.3 us later, which is a trip after the whole filter time rather than a bypass. But three of the 18 cases stopped with 'timestep too small', one of them (tt, 27 C, 3.3 V at 857.6 us, node HYS1) in the bench's existing ramp of VIN from 0 to vdd in 10 us, where the cap now pushes DELAY up with VIN. The slower filter start also lost the trip on the 5 us dip in three more cases (ss_cold at 27 C, 1.8 V and at 85 C, 3.3 V, tt at -20 C, 3.3 V). vntol=1e-5 on the bench let the first stopped case through and stopped two others.

For the next two attempts the scratch bench judged each dip by the filter itself: over the 19 us from a dip's start it integrated the time with GOOD low and VGOOD_H still high, and on every dip on which VGOOD_H fell it divided that time by filter_own_us of the step to 1.2 V. A trip that waits for the whole filter gives 1 or more, a bypass less. On the cell as it stands the least share over the dips was 0.19 to 0.59 at tt.

- Second attempt: a PMOS (w=1u l=1u) from VIN to DELAY, its gate on a node that follows VIN through 1 MOhm of rhigh and 1 pF, so that a fast rise of VIN would refill DELAY and restart the filter. The shares did not move (0.15 to 0.68 over the three corners). At tt, 27 C, 3.3 V the stacked inverter switched 30 ns into the 100 ns edge, at VIN 1.7 V, while the PMOS had 0.6 V of Vsg and was still off: the inverter's level rises with VIN at once, and a switch that waits for its threshold is too late.
- Third attempt: DELAY's 2 pF split into 1 pF to VSS and 1 pF to VIN, so that a step of VIN moves DELAY by half of it, as the inverter's level. The shares rose to 0.58 to 1.00 but stayed under 0.9 in most cases, dip_long_trip went from 1 to 0 in two more cases (tt, -20 C, 3.3 V and ss_cold, 85 C, 3.3 V), and both ff_hot cases at -20 C stopped with 'timestep too small' at 440 us, on the slow threshold ramp, at node VREF.

All three attempts ran on 2026-12-25 with `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot -j 3` in the scratch checkout. The cap was left on VSS and the appended dips were not committed, since a new row comes with the part that it guards; the hazard stands in signoff/pending as uvlo_filter_bypass. A fix needs the filter's state kept against VIN (as the first attempt does) in a cell whose edges the time step survives, which is the same fragility that the long-dip attempts above met at VREF and HYS1.

## Operating point

With the Schmitt stage in place, the start-up deck (EN low, VIN at its level from the outset) found no operating point in 3 of the 30 tt mismatch samples of the CI run of 81f0250 (6, 18 and 24), and in 3 others once the deck used KLU (11, 12 and 16, CI run of 03416f1). Sparse 1.3 ended with every node NaN. Hand runs of the six decks' operating points (2026-12-25) gave:

| Change | Samples that converge |
|---|---|
| none | 0 of 6 under the solver of their CI run |
| KLU | 6, 18 and 24, not 11, 12 or 16 |
| old lock-out (before the fall filter) | 18 (the one tried) |
| lock-out hints on the nodes of the filter and logic | 6, not 18 or 24 |
| 10 GOhm shunts in place of 1 TOhm, KLU | 6, 11, 12, 16 and 24, not 18 |
| the Schmitt stage's feedback pair (XMSNF, XMSPF) removed | 6 of 6 under Sparse and under KLU |

The feedback pair closed a second positive loop beside the divider's hysteresis, and with DELAY at VIN its PMOS node SP is left on leakage alone. The stage is now a stacked inverter, and three inverters follow it, so VGOOD_H's edges stay sharp. The uvlo bench (`signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot -j 6`, 2026-12-25) met every row as before except uvlo_dip_long, with filter_own_us from 1.27 to 2.29 us (1.33 to 2.72 us with the Schmitt stage).

The stacked inverter did not end the failures: the next CI run lost 7 samples. The fix that held is a finer transient operating point in every deck that starts with EN low (doc/notes/enable-low-operating-point.md).
