# uvlo fall filter and VDDD copy

The lock-out now lets a fault pass to VGOOD_H only once it has lasted for a set time, and VGOOD copies VGOOD_H in both directions.

## Design

GOOD, the NOR of the two comparators' fault lines, is inverted to TRIP. While GOOD is high, a PMOS (w=1u l=1u) holds DELAY, a 2 pF MIM cap, at VIN. When GOOD falls, an NMOS at the ground end of a 1.2 MOhm rppd string lets DELAY decay, and a CMOS Schmitt stage of hv devices reads it. Three inverters follow, giving VGOOD_H and VGOODB_H, which still drives the hysteresis switch of the divider. Once GOOD rises again, DELAY is recharged in about 0.2 us, so the release stays prompt and the delay after a rising VIN is left to the sequencer.

The architecture (section Supply edges, overload and power good) plans a cap discharged by a current from the lock-out's own bias. We used a resistor instead. The bias is set by rhigh from VIN, and at VIN 1.2 V its current spreads by a further factor of 1.4 over the corners on top of rhigh's own spread, because PB sits 0.45 V above ground at ss_cold and 0.63 V at ff_hot. rppd has under a tenth of rhigh's temperature coefficient and a narrower corner spread. The decay starts from VIN and the Schmitt levels scale roughly with VIN, so the delay is set mainly by R and C.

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
