# Fitting the model

The model (model/sialdo.va) is fitted at each corner by sialdo_meas/model.py from five block benches on the leaves, with loopcore extracted: the pass device's current against VSG and its capacitances at 0.1 and 5 mA, the amplifier's responses with the loop closed at DC through a 1 kH inductor, its slew, and the fast path with GATE held. The trim DAC's unit current and fractional unit come from a sixth, the trimdac block bench, by a line fit over its 32 codes (doc/notes/model-calibration.md). Each fit has a stated residual bound, and the bench stops when one is exceeded.

## Attempts

| Attempt | Model | Transistors | tt error | Loop at tt, model against transistors |
|---|---|---|---|---|
| 1 | two gm-C stages, fast path with one pole | loadstep bench as it is | 14.8% (53.5 against 62.8 mV) | 58.1 and 51.1 deg against 64.1 and 63.8 deg |
| 2 | as 1, with the mirror's pole in half the pair's signal and the capacitance at INN | loadstep bench as it is | 11.4% (55.6 against 62.8 mV) | 62.4 and 60.6 deg, 5.9 and 14.3 MHz, against 64.1 and 63.8 deg, 5.8 and 14.9 MHz |
| 3 | as 2 | step at 40 us | 1.9% | as 2 |
| 4 | as 2 | from the operating point | 2.9% | as 2 |

Attempt 1 missed the loop's phase above 10 MHz. The amplifier's input response at 30 MHz lagged the fit by 30 degrees, and the divider's 15 kOhm at INN with the pair's 0.44 pF adds a pole that the model did not have. Attempts 3 and 4 follow doc/notes/model-loadstep-settling.md. At ss_cold the transistors had not settled by 40 us, so attempt 4 stands. Its errors are 2.9% at tt, 8.2% at ss_cold and 1.2% at ff_hot.

## What the fits found

- The nulling switch does not show in the amplifier's responses. The fit runs rz to its 1 Ohm floor, and holding it at 1.5 kOhm raises the residual from 0.029 to 0.071.
- The second stage's output conductance is g2 plus adapt times the replica's gm. adapt comes out at 0.024 to 0.029, close to the six NADAPT units over 200 of the design.
- The fast path is not limited near 110 uA. At tt it sinks 0.29 mA for a 0.3 V droop and 2.5 mA with VOUT at 0 V, and sources up to 1.5 mA. Its current grows as the cube of the droop above about 0.1 V, and the model writes that expansion under a tanh limit set by the steps to the rails.
- GATE slews at 3.6 to 4.3 V/us, not the 7 V/us of a 30 uA tail into 4.2 pF, because part of the tail charges Cm as S1B rises to carry the growing NADAPT current. The model's tail current is therefore fitted by a secant search on the model's own slew in the same bench, and comes out at 30 to 41 uA.
- The amplifier's input noise has a flicker corner near 70 kHz over a white level of 15 to 19 nV/rtHz.
