# Trim step three times the plan

At tt with no mismatch the calibrated output was 2.0 mV low while the untrimmed one (code 10000) was 0.4 mV high. A sweep of the pinned code in the untrimmed bench showed 2.36 mV at VOUT per code, against 0.8 mV in the plan, and the search had ended on code 01111.

Two things were wrong:

- The LSB was sized as I/gm1 with gm1 at 200 uS. Moving one unit from S1A to S1B shifts the balance by 2 I/gm1, and the first cut's gm1 was near 135 uS, so 80 nA units gave 1.18 mV at the input.
- The search ends on the last code below balance, so its residual lies between zero and one code, always on the same side. With the CAL balance at code 15.48 and the regulated balance at 15.84 (the second stage carries more current in regulation than in calibration), the error was 0.84 code.

The sequencer now adds one code after the search (the FINAL_STEP parameter), which centres the residual. The units were shortened in current to match the EA of the undershoot fix (30 uA tail, gm1 near 190 uS), with l from 13 to 27 um (about 38 nA). A sweep of the pinned code then gave 0.9 mV at VOUT per code at tt (1.1994 V at 10000, 1.2003 V at 10001), so the trim spans about 7 mV at the input either way. With both changes the start-up bench gave 0.56 mV at tt, and the benches with 4.6 mV of offset planted on S1A and on S1B ended at codes 26 and 6 with 0.73 and 0.37 mV. These are `signoff sim` runs on the schematic.
