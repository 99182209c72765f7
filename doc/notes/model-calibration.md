# Calibrating the model through the sequencer

The Verilog-A model takes the sequencer's lines as VDDD-level inputs (CAL, SSDONE and TRIM4 to TRIM0, read against half of VDDD) and drives CMP between VSS and VDDD. While CAL is high it does what the transistors do:

- GATE is pulled to VIN through 1 kOhm and the second stage's sink is off, so the loop is open and the pass device is off.
- Both inputs of the pair sit at VREF, so the first stage sees only its offset and the trim current.
- The Miller plate leaves S1B and is held at S1A.
- CMP is high while S1B is below S1A, over a 1 mV tanh. The sequencer samples it through the adc_bridge at the clock edge that ends STROBE, one clock after the transistor comparator would latch.

The trim DAC injects 2 trim_lsb (code - 16) into S1B, less 2 trim_lsb trim_fraction while CAL is high. This is zero at code 10000 with CAL low, where vos was fitted, so the regulating model is unchanged. After CAL the pair sees the soft-start node (refsel's RC, 0.43 us) until SSDONE, and INP after it. The model has no enable and no lock-out, so it regulates from the operating point until CAL first rises (the first 1.3 us of a record run).

The unit current and the fraction are fitted at each corner by the model bench. It runs benches/blocks/trimdac.sp on the same netlist, prints S1B - S1A at each of the 32 codes, and fits a line, with a bound of 0.25 LSB on any code's distance from it. At tt it gave 38.17 nA and 0.331 code, the same as the block bench's own end-point figures.

## Record at tt

`make records-calibration` wrote doc/records/model_calibration.md with every one of the 65 runs finished, in 2 min 20 s of wall time including the fit. We read it as follows:

- One code is 0.822 mV at VOUT in the model (2 trim_lsb over gm1, times the divider's gain), against 0.87 mV in the pinned-code sweep of the transistors.
- At zero planted offset the calibrated balance lies at code 15.62 and the regulated one at 16.13, a gap of 0.51 code (15.67, 16.20 and 0.53 in doc/notes/trim-residual.md). The search ends on 15, FINAL_STEP raises it to 16, and the residual is -0.11 mV.
- The expected code reaches 31 at -6 mV and 1 at +6.25 mV. Past those the code cannot follow, and the residual grows by 2 mV per mV of offset, to -3.78 mV at -8 mV and +3.56 mV at +8 mV. These runs are outside the trim's range, not failures of the search.
- Of the 51 runs from -6.25 to +6.25 mV, 28 end on the code expected from the model's own settled balance, and their residuals lie within 0.48 code of zero, as the gap of 0.51 code predicts. The other 23 end one or two codes away, with residuals up to 2.18 codes (1.79 mV).

## Failed: codes away from the settled balance

A run at -3 mV ended on code 25 where the settled balance asks for 23. Its balance lies at 22.9. The trial at 24 came right after the first trial at 16, about seven codes below the balance, and S1B had not recovered when it was read, so the bit was kept. In the model S1B settles with r1 c1 near 0.84 us, and each bit has 1.1 us, the limit described in doc/notes/s1b-settling.md for the transistors (about 1.1 us there). To confirm the cause, the 65 runs were repeated once with c1 divided by four in the card, by hand and not recorded. Every run then ended on its expected code. The design is unchanged. The record shows the error that the present bit time leaves in the model. The transistors' S1B settles more slowly (1.1 us against 0.84 us), so the record does not bound their search error.

## Failed: regulating figures moved

The first cut of the model left the comparator and the mirror's triode limit at S1B active at all times. The model bench at tt then fitted a tail current of 39.20 uA where it had fitted 39.33 uA, and the undershoot error moved from 2.9269% to 2.9252%. Both terms are near zero in regulation, but the model's slew run took different time steps with them (2228 points against 2220), and the secant search on the slew stops anywhere within its 0.5% tolerance. Both are now multiplied by the CAL level, and every figure of `signoff sim signoff/sialdo.toml model --corner tt --samples 0 -j 1` matches the run before the change to six digits, except itail in the last digit (3.93327e-05 against 3.93326e-05).

Note that `make model` rebuilds build/model/sialdo.osdi in place. A bench that was running at that time failed with "GATE does not fall through the slew window", because its later decks loaded the new model with the old terminal list.
