# S1B settles slower than a bit

The first review found the first STROBE reading S1B-S1A of 82 mV at code 16 where the settled stage gives 41.5 mV, with a 20-clock bias phase. The bias phase is now 30 clocks, as in the start-up sequence. On the schematic at tt the first decision then read 24 mV against 13 mV settled, and on the drawn core 55 mV against 26 mV settled (`signoff sim` start-up and pinned-code sweep runs of 2026-12-25). The sign is right in both, but the stage has not settled.

A start-up run at tt on the drawn core that saved the bias lines and both first-stage outputs showed where the time goes. NBIAS, PBIAS, the tail and S1A hold their final values to 1 mV by 3.5 us, 2.5 us after EN. S1B starts near 1.3 V and falls toward 0.79 V with a time constant near 1.1 us (S1B-S1A of 408, 262, 165 and 126 mV at 3.0, 3.5, 4.0 and 4.3 us). The plan asked for ln(32) R1 C(S1B) under 1 us, that is R1 C(S1B) under 0.29 us.

- R1 is near 1 MOhm: one code moves 76 nA between S1A and S1B and gives about 80 mV at S1B.
- C(S1B) is then near 1 pF. The second stage's input device (five 10/2 units, about 100 um2 of gate, in triode while CAL holds its drain low) is about half of it. Extraction adds 141 fF of wiring, 57 fF of it to S1A.

Longer bias phases only trim the first decision's error slowly (41 mV at 40 clocks, 35 mV at 60 clocks, both at tt on the drawn core), because every later decision has the same limit. Each bit has 11 clocks of settling, one time constant, so a decision still carries about a third of the previous trial's step. A wrong decision can follow where the balance lies within that share of the previous step from the trial code, and the search then ends up to that far from the balance.

We kept 30 clocks at first, as planned. The bias phase later became 80 clocks for another reason (doc/notes/vin-ramp-calibration.md), and the first decision at tt on the drawn core then read 31 mV against 26 mV settled. The start-up bench prints S1B-S1A at each STROBE at every corner, and the mismatch run of the start-up bench (30 samples at tt, in CI) holds the trimmed error to 6 mV. Cutting C(S1B) means a smaller second-stage input, which moves the loop's gate pole and would need the margin work again; it is left for a later change of the error amplifier.

## Smaller second-stage input

The second stage's input XM2 is now five 5u/1u units, the same W/L at a quarter of the gate area, as part of the change that lets GATE follow VIN. The bench cal_hold (benches/cal_hold.sp) holds the regulator in calibration at code 16 with EN and CAL timed as in the start-up bench, and compares S1B-S1A at the first STROBE's time (10.4 us) with its level 50 us later. It reproduces the start-up bench's first reading to 0.01 mV.

| Corner | First STROBE (mV) | 50 us later (mV) | Error |
|---|---|---|---|
| tt | 23.3 | 26.2 | 11.0% |
| ss_cold | 85.4 | 28.3 | 201% |
| ff_hot | 28.6 | 29.1 | 1.5% |

From `signoff sim signoff/sialdo.toml cal_hold --corner tt,ss_cold,ff_hot -j 3` on 2026-12-25 at commit d2bb403, loopcore extracted.

At tt, S1B falls from 770 mV at CAL's rise with a time constant of about 0.7 us, once down to a few tens of millivolts, and then creeps back by 6.5 mV over the next 10 us. At ss_cold it falls with about 2 us and then follows PBIAS, which is still 40 mV from its final level at 10 us and moves on for over 50 us. That is the precharge switch of finding M1 (doc/notes/pbias-precharge.md). With the switch in its own well the ss_cold error fell to 28%, but the VIN-ramp bench then peaked 102 mV above 1.2 V at ss_cold (`signoff sim signoff/sialdo.toml startup vin_ramp --corner ss_cold --samples 0`), so the switch stays as it was until the soft start becomes a linear ramp. The row first_strobe_settled stays on the open list. The search still ends on the right code at every corner (trim code 16 and a residual within 0.28 LSB in the start-up runs of the same commit).
