# Search result against the best code, one netlist and one seed

sialdo and sialdo_ms draw their mismatch in a different order, so one seed is not one die across the untrimmed and start-up benches, and their codes cannot be compared. The pinned-code deck `sim/pinned_codes.sp` does both halves of the comparison in the sialdo netlist under one seed. It first runs the sequencer's successive approximation in the deck: each of the five trials is a 6 us run with CAL high from the settled operating point, ended by one STROBE, and a high comparator output keeps the trial bit, as in the RTL. One code is added at the end. It then pins each of the 32 codes in regulation at 1 mA and prints VOUT's error, from which the best code is read.

Run: `signoff sim sim/records.toml dr6_code --corner tt --samples 3 -j 3` on 2026-12-25, drawn and extracted loop core, mismatch samples 1 to 3. The deck was then `sim/dr6_code.sp`, which has since been merged with the pinned-code sweep of the trim-residual note into `sim/pinned_codes.sp` (bench pinned_codes), whose search and regulated sweep are the same analyses.

| Sample | Search ends on | Applied code | Error at the applied code (mV) | Best code | Error at the best code (mV) | Regulated balance (code) |
|---|---|---|---|---|---|---|
| 1 | 15 | 16 | -1.24 | 17 | -0.36 | 17.4 |
| 2 | 10 | 11 | 0.51 | 10 | -0.32 | 10.4 |
| 3 | 15 | 16 | -1.24 | 17 | -0.41 | 17.5 |

The search lands within one code of the best code at all three seeds, and the largest error at the applied code is 1.24 mV, against 6 mV allowed. At samples 1 and 3 the residual is 1.4 codes, more than the 0.5 to 0.7 codes that the corner runs give (doc/notes/trim-residual.md). The comparator's offset and the second stage's mismatch move the calibrated balance and the gap at each seed, and the search cannot see either, so the accuracy budget carries them apart from the half-code residual. The search runs from a settled start here, so the comparison leaves out the sequencer's timing, which the start-up bench covers.
