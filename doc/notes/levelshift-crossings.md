# Level shifter at the supply crossings

The level shifter's block bench (benches/blocks/levelshift.sp, once a copy for each corner) brings VIN up first, VDDD 20 us later, toggles IN, then drops VDDD with IN high. Its first version measured the OUTB rise from the power-up edge at 0.5 us, so that delay came out negative, and its control section tried to scale .meas results that batch mode does not keep as vectors. The OUTB rise is now searched after 31 us, and the figures are printed by .meas alone.

Runs on this machine, by hand, from the project's root with `SPICE_USERINIT_DIR=sim ngspice -b` on the copy for each corner:

| Figure | tt | ss_cold (1.8 V) | ss, -20 C, 3.3 V, VDDD 1.08 V | ff_hot |
|---|---|---|---|---|
| OUT peak with VDDD absent (V) | 0.101 | 0.117 | 0.121 | 0.080 |
| OUT rise delay (ns) | 0.53 | 0.84 | 1.06 | 0.42 |
| OUTB fall delay (ns) | 2.51 | 4.31 | 2.43 | 1.96 |
| OUT fall delay (ns) | 3.10 | 5.59 | 2.66 | 2.35 |
| OUTB rise delay (ns) | 0.46 | 0.73 | 0.84 | 0.36 |
| OUT low after VDDD is lost (ns) | 134 | 250 | 101 | 87 |
| VIN current, IN high (nA) | 0.12 | 0.000006 | 5.3 | 8.9 |

Every output swings rail to rail, every delay is under the 20 ns that the design review asks at the ss, -20 C, 3.3 V crossing, and OUT stays in the hold state while VDDD is absent.

The copies have since become one deck, which signoff runs at every corner and at -20 and 85 C with VIN at 1.8 and 3.3 V. Its rows are levelshift_swing, levelshift_delay and levelshift_hold. The slowest edge over those runs is 7.5 ns, at ss, 85 C and VIN 1.8 V.
