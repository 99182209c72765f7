# Centring the trim residual

In regulation NADAPT adds current at GATE that the second stage must sink, so S1B sits above S1A and the regulated balance lies above the one that the search finds with CAL high. The search ends on the last code below the calibrated balance, so with a fixed step after it the residual falls on one side. We centred it with two parts: the sequencer's step of one code after the search (FINAL_STEP), and a fractional unit in the trim DAC that sits on S1B while CAL_H is high and moves to S1A when it falls.

For a search that ends u codes below the calibrated balance (u between 0 and 1), the residual in regulation is u + g - 1 codes, where g is the gap between the regulated and the calibrated balance with the fractional unit in place. The fractional unit lowers g by its own size, so g = 0.5 centres the residual at tt.

## Pinned-code sweeps

`sim/pinned_codes.sp` pins the code in the sialdo netlist. With CAL high it prints S1B-S1A code by code, which gives the calibrated balance. With CAL low at 1 mA it prints VOUT's error, which gives the regulated balance and the step at VOUT. Each figure below is one `signoff sim sim/records.toml trim_sweep --corner C --samples 0` run on 2026-12-25 (the sweep was then its own deck, `sim/trim_sweep.sp`, since merged into the pinned-code deck, bench pinned_codes), on the drawn and extracted loop core, with the fractional unit at l = 78 um.

| Corner | Calibrated balance (code) | Regulated balance (code) | Gap g (codes) | Step at VOUT (mV) | Residual of a corner run (codes) |
|---|---|---|---|---|---|
| tt | 15.67 | 16.20 | 0.53 | 0.87 | 0.20 |
| ss_cold | 15.67 | 16.39 | 0.73 | 0.75 | 0.39 |
| ff_hot | 15.66 | 16.05 | 0.39 | 1.02 | 0.05 |

The residual of a corner run is the regulated balance less the code that the search gives (15, raised to 16). Where the calibrated balance falls within its code spreads the residual between g - 1 and g, which is within one code at every corner: -0.47 to 0.53 at tt, -0.27 to 0.73 at ss_cold and -0.61 to 0.39 at ff_hot. Mismatch adds what the search cannot see, such as the comparator's offset, and the comparison with the best code (doc/notes/dr6-best-code.md) found residuals of up to 1.4 codes at tt.

## How the fraction was chosen

The first fractional unit (l = 40 um, about 0.68 of a unit) was sized before the margin work. After the margin work cut NADAPT from eight to six times I_adapt, the same sweep on the schematic at tt gave a gap of 0.17 code, so the residual would have been centred near -0.33 code. Without the fraction the gap is therefore about 0.85 code, and a fraction of 0.35 (l = 78 um, since the unit current goes nearly as 1/l) brings it to 0.5. The trim DAC's block bench measures the fraction on the drawn core.

The start-up bench prints the residual as VOUT's signed error over 0.87 mV (residual_lsb), and the project row trim_residual holds it within one code at every corner.
