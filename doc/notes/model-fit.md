# Fitting the model

The model (model/sialdo.va) is fitted at each corner from block benches on the leaves, with loopcore extracted. Each block has its own module, which builds its bench deck and fits its parameters:

| Module | Block bench | Parameters |
|---|---|---|
| sialdo_meas/fit_pass.py | pass device current against VSG, its capacitances at 0.1 and 5 mA, the divider | beta, vth, nslope, lambda, cgs_light, cgs_heavy, cgd, cout, rtop, rbottom |
| sialdo_meas/fit_amplifier.py | amplifier responses with the loop closed at DC through a 1 kH inductor, input noise, GATE slew | gm1, r1, c1, cm, fmirror, cin, s1_level, beta2, vt2, i2, g2, adapt, vos, vnoise, fcorner |
| sialdo_meas/fit_fastpath.py | fast path with GATE held and VOUT driven | cc, cn, rhp, gmf, fpole, vexp_sink, vexp_source, ilim_sink, ilim_source |
| sialdo_meas/fit_trim.py | trimdac block bench over its 32 codes (doc/notes/model-calibration.md) | trim_lsb, trim_fraction |

sialdo_meas/fitting.py holds what they share (the corner, ngspice runs, the loop core fixture and the bounded fit). sialdo_meas/model.py builds the model's decks, fits the tail current by a search on the model's own slew, and runs the two benches (`python3 -m sialdo_meas.model model` and `... model blocks`).

## Bounded fit

Every fit runs scipy.optimize.least_squares (trust region reflective) inside physical bounds, with positive parameters on a log scale. A fit stops the bench when any of these holds:

- its rms residual is above its stated bound,
- a parameter ends within 0.1% of its range (log range for a positive parameter) of a bound,
- a parameter moves the rms residual by less than 1e-4 when doubled or halved, which means that it has no effect on the fitted response.

The bench then checks every parameter of the card against its bounds before it prints any, so a value outside them never reaches the card. The bounds are wide enough for every corner and narrow enough to catch a sign or a unit:

| Parameters | Bounds |
|---|---|
| gm1 | 20 uS to 2 mS |
| r1 | 50 kOhm to 50 MOhm |
| c1, cn | 10 fF to 5 pF |
| cm | 1 to 20 pF |
| cin | 10 fF to 3 pF |
| fmirror | 1 MHz to 1 GHz |
| fpole | 1 MHz to 2 GHz |
| itail | 5 to 100 uA |
| i2 | 5 to 200 uA |
| beta2 | 0.1 to 100 mA/V2 |
| vt2, vth | 0.2 to 1.2 V |
| g2 | 0.1 to 200 uS |
| adapt | 0.005 to 0.1 |
| s1_level | 0.3 to 1.5 V |
| vos | -10 to 10 mV |
| vnoise | 2 to 200 nV/rtHz |
| fcorner | 100 Hz to 10 MHz |
| cc | 1 to 20 pF |
| rhp | 10 kOhm to 10 MOhm |
| gmf | 10 uS to 10 mS |
| vexp_sink, vexp_source | 0.05 to 5 V |
| ilim_sink, ilim_source | 10 uA to 10 mA |
| beta | 1 mA/V2 to 1 A/V2 |
| nslope | 1 to 2.5 |
| lambda | 0.001 to 0.5 1/V |
| cgs_light, cgs_heavy | 0.1 to 20 pF |
| cgd | 10 fF to 5 pF |
| cout | 70 to 140 pF |
| rtop, rbottom | 5 to 200 kOhm |
| i_light, i_heavy | the load plus 0 to 0.1 mA |
| trim_lsb | 5 to 200 nA |
| trim_fraction | 0 to 1 unit |

## Dropped parameters

Two parameters of the amplifier had no effect on its responses at their fitted values, and are no longer fitted:

- rz (the nulling switch) ran to its 1 Ohm floor at tt. There, doubling it moves the rms residual by 8e-6, and 10 Ohm by 7e-5. It is held at 1 Ohm in model/sialdo.va and left out of the card. Holding it at the switch's 1.5 kOhm raises the residual from 0.029 to 0.079 at tt. At ss, 85 C and 1.8 V a free rz settles at 510 Ohm and lowers the residual from 0.029 to 0.023 only.
- c2 (GATE to VSS) ran to zero in the unbounded fit (1.8e-35 F at tt and at ss, 85 C). At that value it has no effect, and 0.1 pF raises the residual at tt by 7e-4. It is removed from the model, whose GATE capacitance is the pass device's Cgs and Cgd, Cm, and the fixture's 100 fF.

## Second stage

The second stage is a square-law NMOS driven by S1B under the pull-up i2 + adapt * Ipass + g2 * (VSG - VSG at i_light). The unbounded fit wrote the pull-up as i2 + g2 * VSG, so i2 was that current less g2 times the whole VSG. That gave 8 uA at tt and -1.27 uA at ss, 85 C and 1.8 V, though the conductance and the current were both right. With the pull-up referred to the light load's gate level, i2 is the current there (21 uA at tt, 19 uA at ss, 85 C). gm2 at both loads and S1B at 0.1 mA fix beta2, i2 and vt2 exactly, and S1B at 5 mA is held by the offset check (the model's offset at 5 mA within 1 mV of the transistors').

## What the fits found

- The second stage's output conductance is g2 plus adapt times the replica's gm. adapt comes out at 0.018 to 0.029, close to the six NADAPT units over 200 of the design.
- The fast path is not limited near 110 uA. At tt it sinks 0.29 mA for a 0.3 V droop and 2.5 mA with VOUT at 0 V, and sources up to 1.5 mA. Its current grows as the cube of the droop above about 0.1 V, and the model writes that expansion under a tanh limit set by the steps to the rails.
- GATE slews at 3.4 to 4.3 V/us, not the 7 V/us of a 30 uA tail into 4.2 pF, because part of the tail charges Cm as S1B rises to carry the growing NADAPT current. The model's tail current is therefore found by scipy's secant search on the model's own slew in the same bench, and comes out at 27 to 41 uA.
- The amplifier's input noise has a flicker corner near 70 kHz over a white level of 15 to 20 nV/rtHz.

## Figures

Made on 2026-12-25 from commit 7dbeea1 with `signoff sim signoff/sialdo.toml model --corner C -j 1` and `signoff sim signoff/sialdo.toml model_blocks --corner tt,ss_cold,ff_hot -j 2` for the slew (schematic leaves, loopcore extracted):

| Corner | Undershoot error | Model | Transistors | GATE slew | i2 | itail |
|---|---|---|---|---|---|---|
| tt | 2.91% | 55.64 mV | 57.31 mV | 4.03 V/us | 21.0 uA | 39.5 uA |
| ss_cold | 7.92% | 51.14 mV | 55.54 mV | 3.60 V/us | 21.7 uA | 28.2 uA |
| ff_hot | 1.12% | 61.84 mV | 62.54 mV | 4.30 V/us | 17.4 uA | 41.4 uA |
| ss, 85 C, 1.8 V (`--corner ss_cold --at temp=85`) | 14.1% | 71.44 mV | 83.18 mV | 3.35 V/us | 19.2 uA | 26.9 uA |

## Attempts

| Attempt | Model | Transistors | tt error | Loop at tt, model against transistors |
|---|---|---|---|---|
| 1 | two gm-C stages, fast path with one pole | loadstep bench as it is | 14.8% (53.5 against 62.8 mV) | 58.1 and 51.1 deg against 64.1 and 63.8 deg |
| 2 | as 1, with the mirror's pole in half the pair's signal and the capacitance at INN | loadstep bench as it is | 11.4% (55.6 against 62.8 mV) | 62.4 and 60.6 deg, 5.9 and 14.3 MHz, against 64.1 and 63.8 deg, 5.8 and 14.9 MHz |
| 3 | as 2 | step at 40 us | 1.9% | as 2 |
| 4 | as 2 | from the operating point | 2.9% | as 2 |
| 5 | as 2, bounded fit, rz held and c2 removed | from the operating point | 2.9% | 62.4 and 60.6 deg |

Attempt 1 missed the loop's phase above 10 MHz. The amplifier's input response at 30 MHz lagged the fit by 30 degrees, and the divider's 15 kOhm at INN with the pair's 0.44 pF adds a pole that the model did not have. Attempts 3 and 4 follow doc/notes/model-loadstep-settling.md. At ss_cold the transistors had not settled by 40 us, so attempt 4 stands. Its errors are 2.9% at tt, 8.2% at ss_cold and 1.2% at ff_hot.
