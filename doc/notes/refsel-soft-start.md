# refsel soft start

The soft start is an RC charge from VREF. CSOFT (5 pF of cap_cmim) charges through 66 kOhm of rppd (four segments, w=0.5u l=32u) and the hv NMOS switch XRAMP, and INP follows CSOFT through XINPSOFT. While CAL_H is high, XRAMP is open and CSOFT is discharged to VSS, so VREF sees no DC path during calibration. Once SSDONE_H is high, XRAMP and XINPSOFT are open and INP is tied to VREF by XINPREF alone.

## Why an RC

We chose the RC over a switched current for three reasons:

- refsel has no bias input, so a ramp current would have to come from a resistor to VIN and would change by nearly 2 to 1 over the VIN range.
- A current ramp stops at VREF only with a clamp that compares against VREF. A MOS clamp ends a threshold away from VREF, and an amplifier clamp needs bias and adds its own offset.
- The RC ends at VREF by construction. VREF gives up CSOFT times VREF (3 pC) once per start, and the resistor carries no current once CSOFT has settled.

The price is the shape. The slope is highest at the start (about 1.3 V/us at INP at tt, twice that at VOUT) and falls away toward the end, where a linear ramp would hold about 0.15 V/us throughout. The loop lags most at the start of the ramp and least at its end, so the exponential should not add overshoot, but the startup bench has to confirm it.

The time constant is 0.43 us at tt. The 10 kOhm VREF source of the testbench is part of it, so a stiffer VREF at the top level gives a slightly faster ramp. We used rppd rather than rhigh because the kit's rhigh sheet resistance runs from 1020 to 1700 ohm/square over the corners and has a temperature coefficient of -2300 ppm/K, which would push the ramp past SSDONE_H at ss_cold.

## Results

From the per-corner sequence decks that preceded benches/blocks/refsel.sp (CAL_H falls at 2 us, SSDONE_H rises at 6 us, VREF through 10 kOhm, 0.3 pF on INP and INN). Errors are taken against the 0.6 V source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INP - VREF during CAL (uV) | -0.003 | -0.00003 | -0.63 |
| INN - VREF during CAL (uV) | -0.003 | -0.00004 | -0.67 |
| INP 18 ns after CAL_H falls (mV) | 57 | 50 | 65 |
| INP 1 us after CAL_H falls (mV) | 548 | 520 | 568 |
| INP 2 us after CAL_H falls (mV) | 595.2 | 588.6 | 598.2 |
| time to within 1 mV of VREF (us) | 2.66 | 3.25 | 2.21 |
| INP - VREF just before SSDONE_H (uV) | -42 | -237 | -6.9 |
| peak step on INP at SSDONE_H (mV) | +8.8 | +3.9 / -1.0 | +14.6 |
| area of that step (mV ns) | 33 | 5.4 | 54 |
| INP - VREF after SSDONE_H (uV) | -0.00004 | -0.00001 | -0.0003 |
| INN - VFB after SSDONE_H (uV) | -0.00004 | -0.00001 | -0.0003 |
| DC current from VREF after SSDONE_H (pA) | 0.004 | 0.0008 | 0.034 |
| lowest VREF pin voltage during the ramp (mV below 0.6 V) | 162 | 147 | 165 |

The step at SSDONE_H lasts a few nanoseconds and leaves no DC error, so the switches stay well inside their 0.5 mV share of the accuracy budget at VOUT.

## Switch noise

XINPREF and XINNFB stay closed in regulation, so their channel resistance is in series with the input pair. They are w=4u (about 1.5 kOhm at ss_cold) for that reason. benches/blocks/refsel_noise.sp, with noiseless source resistors, gives 4.5, 6.5 and 4.4 nV/rtHz across INP and INN at tt, ss_cold and ff_hot, which is 9, 13 and 9 uVrms at VOUT from 10 Hz to 1 MHz. The noise budget has no line for these switches yet.

## Hazards

- VREF droops during the ramp, because the RC draws up to 8 uA through the source impedance at the start. Nothing else reads VREF at that time.
- After SSDONE_H, CSOFT floats near VREF. If CAL_H and SSDONE_H are both low (sequencer in reset), the logic closes the ramp path again and CSOFT recharges toward VREF.
