# trimdac unit current

The figures in this note are for the first cut's units (l=13u). The units are now l=27u, about 38 nA at tt, because the first cut's step at VOUT was three times the plan (see the note on the trim step), and the block benches below have not been rerun with them.

The DAC has 31 equal unit sinks (sg13_hv_nmos w=1u l=13u) with their gates on NBIAS. The units are grouped 16:8:4:2:1 by their drains, and each group is steered by an hv NMOS pair (w=1u l=0.45u) to S1A when its T bit is high or to S1B when its TB bit is high. The 16, 8, 4, 2 and 1 units are separate kit instances, so each has its own mismatch draw.

## Setting the unit current

The unit current is set by the unit's l alone. Against the 1 uA bias unit (w=2u l=2u), l=13u gives 79.6 nA at tt, and the current scales close to 1/l (a single unit at l=12u gave 86 nA). To move the LSB, change l on all 31 unit lines together and leave w at 1u. A unit at the bias unit's width (w=2u l=25u) gave 90.5 nA at tt with the same spread over the corners, so we kept the narrower unit for its smaller area.

We count one LSB as one unit current. A code step moves one unit from S1B to S1A, so I(S1A) - I(S1B) changes by 2 LSB a step. Mid code 10000 puts 16 units on S1A and 15 on S1B, which is +1 LSB.

## Results

From the per-corner code decks that preceded benches/blocks/trimdac.sp (S1A and S1B held at 0.8 V, NBIAS from 1 uA in a w=2u l=2u diode, T and TB at 0 or VIN).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB (nA) | 79.6 | 73.8 | 85.4 |
| smallest code step of I(S1A) - I(S1B) (nA) | 159.1 | 147.2 | 170.7 |
| worst DNL (code steps) | 0.0006 | 0.003 | 0.0004 |
| mid code 10000 (LSB) | +1.00 | +1.00 | +1.00 |
| total DAC current (uA) | 2.47 | 2.29 | 2.65 |
| change of I(S1B) from 0.7 to 0.9 V at 00000 (%) | 0.30 | 0.29 | 0.26 |
| 16-unit drain node with S1B at 0.7 V (V) | 0.697 | 0.690 | 0.697 |

Every code step is positive, so the DAC is monotonic at each corner. The steering switch drops at most 10 mV. A drain sweep of one unit (l=12u) at tt was flat within 1% above 0.3 V, so the units keep about 0.4 V of margin with S1A or S1B at 0.7 V.

## Mismatch

benches/blocks/trimdac_mismatch.sp runs the 32 codes at tt with mos_tt_mismatch for seeds 1 to 10, one netlist parse per seed. It uses setseed N before mc_source, which gave the same device draws as `.option seed=N` in a deck of its own for the seeds we compared (1 and 3). The bias diode draws its own mismatch too, so the LSB spread below includes the mirror error that the bias block will add.

| Figure (10 seeds) | Value |
|---|---|
| mean LSB (nA) | 79.96 |
| LSB sigma (%) | 2.8 |
| mean span 00000 to 11111 (uA) | 4.96 |
| span sigma (%) | 2.8 |
| sigma of the 00000 to 00001 step (code steps) | 0.019 |
| sigma of the 01111 to 10000 step (code steps) | 0.074 |
| worst DNL over all seeds (code steps) | 0.12 |
| mid code over all seeds (LSB) | 0.89 to 1.10 |

The same deck with mos_ss_mismatch at ss_cold and mos_ff_mismatch at ff_hot gave a worst DNL of 0.13 and 0.11 code steps.

## In loopcore

benches/blocks/trimdac.sp runs the DAC where it sits, inside loopcore, with the bias cell feeding NBIAS and PBIAS from 1 uA. S1A and S1B are held together at the level where the mirror diode takes all of S1A's current with CAL_H high and code 10000, found by bisection at each run, so the first stage's currents stay fixed and every code step belongs to the DAC. The code then runs through all 32 values with CAL_H low, and CAL_H is toggled at code 10000 to measure the fractional unit. A step is printed as half the change of I(S1A) - I(S1B), which is one LSB.

Over the three corners, each at -20 and 85 C with VIN at 1.8 and 3.3 V:

| Figure | Lowest | Highest |
|---|---|---|
| balance level of S1A and S1B (V) | 0.669 | 0.840 |
| smallest code step (nA) | 34.7 | 41.2 |
| largest code step (nA) | 34.8 | 41.2 |
| fractional unit (codes) | 0.658 | 0.675 |

The rows hold every step within a quarter of the 38 nA design LSB (28 to 48 nA), which keeps the DAC monotonic, and the fractional unit between 0.55 and 0.85 of a code around its design value of 0.7. The LSB follows temperature more than process or supply.
