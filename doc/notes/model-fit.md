# Fitting the model

The model (model/sialdo.va) is fitted at each corner from block benches on the leaves, with loopcore extracted. Each block has its own module, which builds its bench deck and fits its parameters:

| Module | Block bench | Parameters |
|---|---|---|
| sialdo_meas/fit_pass.py | pass device current against VSG, its capacitances at 0.1 and 5 mA, the divider | beta, vth, nslope, lambda, cgs_light, cgs_heavy, cgd, cout, rtop, rbottom |
| sialdo_meas/fit_amplifier.py | amplifier responses to INN, GATE and VIN with the loop closed at DC through a 1 kH inductor, input noise, GATE slew | gm1, r1, c1, cm, fmirror, cff, gvss, cin, s1_level, beta2, vt2, i2, g2, adapt, vos, vnoise, fcorner |
| sialdo_meas/fit_fastpath.py | fast path with GATE held and VOUT driven | cc, cn, rhp, gmf, fpole, vexp_source, ilim_sink, ilim_source |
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
| cm, cff | 1 to 20 pF and 0.1 to 20 pF |
| gvss | 0.1 to 100 uS |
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
| vexp_source | 0.05 to 5 V |
| ilim_sink | 10 to 200 uA |
| ilim_source | 50 uA to 10 mA |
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

## Coupling to VIN

In the core of a0290df, XCFF (3.5 pF, equal to Cm) runs from VIN to S1A. Its current is mirrored out of S1B, where it cancels Cm's displacement current when GATE moves with VIN, so the second stage lets GATE follow VIN. The fast path's sink half now senses VOUT against VSS from the source half's sense node, so a VIN edge gives the fast path no drive.

The model writes this as cff, a current cff dVIN/dt taken through the mirror's pole out of S1B. The amplifier bench drives VIN with the loop open above a few mHz (the 1 kH inductor), and we fit GATE's response from 10 Hz to 100 MHz at 0.1 and 5 mA with the rest of the amplifier held as fitted. The mirror's pole needs no separate fit. XCFF loads S1A, which brings fmirror from 33 MHz down to 5 to 6 MHz, and the input responses already show it. Fitting a second pole for the VIN path alone lowered the residual at tt from 0.153 to 0.151 only.

At 10 Hz GATE follows VIN by 0.88 to 0.90 at 0.1 mA, not 1. The rest is a conductance from GATE to VSS (mostly the sink half's output device), which the model now has as gvss. We read it at 0.1 mA only, as gg (1 - GATE/VIN), and take it out of g2. At 5 mA the replica's channel-length modulation adds a pull-up that grows with VIN, which the model does not have, and at ss_cold GATE then moves 1.02 times VIN's step.

The fit's residual bound is 0.2 (rms complex log error), not the 0.15 of the other amplifier responses. Between 10 kHz and 3 MHz the model's GATE at 0.1 mA follows VIN about 15% more than the transistors', and we have not found the element behind that. The residual is 0.084 at ss_cold, 0.153 at tt and 0.166 at ff_hot.

## Bounded sink

The sink half now takes its current from a fixed 8 uA PBIAS copy, mirrored five times into GATE, so it sinks at most 40 uA above its quiescent 20 uA while the source half turns off. In the fast-path bench at tt GATE's sink current holds at 47 to 48 uA through the step of VOUT to VSS, and its peak is 49.5 uA as the sense node recovers. The model's sink was then gmf times the droop under a tanh limit with no expansion, since vexp_sink ran to its 5 V bound with no effect on the residual (1.7e-7); it now nears its bound as 1 - exp (section Sink shape). ilim_sink is the median current through the step to VSS, not its peak. The source half has no hard limit and keeps its expansion. Its peak for the step to 2.4 V is 1.45 mA at tt.

## What the fits found

- The second stage's output conductance is g2 plus adapt times the replica's gm. adapt comes out at 0.018 to 0.029, close to the six NADAPT units over 200 of the design.
- The fast path's source half grows as the cube of the rise above about 0.1 V, and the model writes that expansion under a tanh limit set by the step to the top rail.
- GATE slews at 3.8 to 4.5 V/us, not the 8.6 V/us of a 30 uA tail into 3.5 pF, because part of the tail charges Cm as S1B rises to carry the growing NADAPT current. The model's tail current is therefore found by scipy's secant search on the model's own slew in the same bench.
- The amplifier's input noise has a flicker corner near 70 kHz over a white level of 15 to 20 nV/rtHz.

## Figures

Made on 2026-12-25 from commit 0ccf220 on the core of a0290df (schematic leaves, loopcore extracted) with:

- `signoff sim signoff/sialdo.toml model --corner tt,ss_cold,ff_hot -j 2`
- `signoff sim signoff/sialdo.toml model_blocks --corner tt,ss_cold,ff_hot -j 2` (the GATE slew row)
- `signoff sim signoff/sialdo.toml model --corner ss_cold --at temp=85` and `... model --corner tt --at vdd=1.8`
- `signoff sim signoff/sialdo.toml psrr --corner tt --at vdd=1.8`, whose lowest_db (-4.56 dB) equals the transistors' figure of the model bench at the same corner

The least rejection is taken from 10 Hz to 100 MHz at 5 mA. The model bench runs benches/psrr.sp on the transistors at its own corner, so both figures come from the same run.

| Corner | Undershoot error | Model | Transistors | GATE slew | Least rejection, model | Least rejection, transistors | cff | gvss |
|---|---|---|---|---|---|---|---|---|
| tt | 16.2% | 63.6 mV | 75.8 mV | 4.25 V/us | -3.48 dB | -4.29 dB | 3.95 pF | 8.7 uS |
| ss_cold | 16.8% | 66.5 mV | 79.9 mV | 3.80 V/us | -4.79 dB | -4.33 dB | 3.66 pF | 10.2 uS |
| ff_hot | 13.6% | 65.6 mV | 75.9 mV | 4.54 V/us | -3.04 dB | -3.67 dB | 3.82 pF | 8.6 uS |
| ss, 85 C, 1.8 V | 27.4% | 99.1 mV | 136.5 mV | 3.49 V/us | -4.53 dB | -4.01 dB | 3.77 pF | 7.9 uS |
| tt, 1.8 V | 20.5% | 69.9 mV | 87.9 mV | 4.13 V/us | -4.84 dB | -4.56 dB | 3.81 pF | 8.8 uS |

model_agreement and model_gate_slew are met at the three corners of the specification. At 1.8 V the model undershoots less than the transistors by 18 mV at tt and 37 mV at ss, 85 C, so the error rises above 20% there. On the old core it was 14.1% at ss, 85 C. The transistors' undershoot has grown from 83 to 136 mV there since the sink half became bounded, and the model does not yet follow that. We have not found the cause. The model's rejection at 100 kHz at tt and 1.8 V is 53.9 dB against the transistors' 45.6 dB, which matches GATE following VIN too closely in the mid band (see Coupling to VIN).

At tt and 1.8 V the least rejection of both lies at 7.1 MHz, near the loop's crossover.

## Feedforward resistor

Once XRFF (20 kOhm) sat between the feedforward capacitor and S1A, the fit of GATE against VIN stopped at a residual of 0.51 at tt (bound 0.2), since the transistors' feedforward rolls off near 2.3 MHz. The model now has rff in series with cff, and the supply fit fits both. In the CI run of 81f0250 it gave 22.1, 39.5 and 14.6 kOhm with residuals of 0.11 or less.

The same run missed model_agreement at ss_cold (23.3%, the model dipping 55.5 mV against the transistors' 72.4 mV), with 19.1% at tt and 15.8% at ff_hot. VIN is held in the load step, so rff plays no part there. The transistors' undershoot fell from 79.9 to 72.4 mV at ss_cold with the resistor, and the amplifier's fits moved with it. We looked at the load step at ss_cold by hand (the run folder's decks with GATE written, 2026-12-25):

- VOUT and GATE follow the same path in both for the first 20 ns. From there to the dip at 12.13 us the transistors' GATE lags the model's by up to 7 mV, and the dips part.
- ilim_sink decides the dip. With 30 uA in place of the fitted 40.5 uA the model dips 74.1 mV, and with 20 uA 116.6 mV. fpole from 30 to 100 MHz moves it by under 2 mV.
- The fast-path fixture gives 40.5, 40.2 and 39.6 uA with GATE held at its light-load level and 0.1 and 0.3 V above it, and a sink limit fitted to the 0.3 V steps gives 41.4 uA. So the fast path alone does sink about 40 uA, and the difference lies in how the rest of GATE's node pulls up during the step (the second stage's load and the bias replica), which the fixtures hold still.

The element was the shape of the sink, not its bound (next section).

## Sink shape

To find the element we split the transistors' GATE node by hand: a copy of the run folder's extracted loop core at ss_cold (commit f3ed118, 2026-12-25) had each group of devices on GATE behind its own 0 V source (the 40 PBIAS pull-up units, the adaptive pull-up, the second stage's cascode, the fast path's sink and source outputs, the Miller capacitor), and the load step was rerun with their currents written. The model's terms were then evaluated on the transistors' own VOUT, GATE and S1B.

- The dip comes 125 ns into the 1 us edge, while the load has risen by 0.6 mA only. Until then VOUT is held by GATE's fall alone, so a GATE lag of 3 mV at 100 ns (about 17 uA of pass current at 0.6 mA) is worth the 15 mV by which the dips part.
- The pull-up (PBIAS units and adaptive mirror) and the second stage moved by the same amounts in the model and the transistors over those 125 ns, within 2 uA. Over the whole step the adaptive pull-up rises by 0.029 of the pass current against the fitted adapt of 0.025, but with adapt at 0.0275 the model still dips only 58.7 mV.
- The fast path's net sink, source half included, was 31.7 uA in the transistors at 100 ns against the model's 34.7 uA, with its sense node 61 mV down in the transistors and 58 mV in the model. Each sense array runs in subthreshold, so its current falls as exp(x / n Ut) with the droop x, and both halves move GATE by that fall: the sink half's diode takes the rest of its fixed 8 uA copy, and the source half's output turns off. The sink so nears its bound as 1 - exp(gmf x / ilim_sink), which gives 77% of the bound at 58 mV, where the tanh of the old model gave 86%.

The model and the large-signal fit of the fast path now write the sink as ilim_sink (1 - exp(gmf x / ilim_sink)), with the same gmf at small droops and the same bound. Nothing else changed: the fixtures, the fitted small-signal responses and the source half are as before.

With it, `signoff sim signoff/sialdo.toml model --corner tt,ss_cold,ff_hot -j 3` at commit 45166eb (2026-12-25) gives:

| Corner | Undershoot error | Model | Transistors |
|---|---|---|---|
| tt | 1.0% | 69.9 mV | 70.7 mV |
| ss_cold | 5.1% | 68.7 mV | 72.4 mV |
| ff_hot | 0.4% | 72.1 mV | 72.5 mV |

and at the crossings (`signoff sim sim/records.toml model --corner ss_cold_bcs,ff_hot_wcs,sf_low,fs_low -j 4`, and `signoff sim signoff/sialdo.toml model --corner ss_cold --at temp=85`, same commit and day):

| Crossing | Undershoot error | Model | Transistors |
|---|---|---|---|
| ss, 85 C, 1.8 V | 15.2% | 104.8 mV | 123.6 mV |
| ss_cold with bcs passives | 6.1% | 56.5 mV | 60.1 mV |
| ff_hot with wcs passives | 0.4% | 86.8 mV | 86.5 mV |
| sf, 27 C, 1.8 V | 6.1% | 74.8 mV | 79.7 mV |
| fs, 27 C, 1.8 V | 7.7% | 75.9 mV | 82.3 mV |

At ff, -20 C and 1.8 V (`signoff sim signoff/sialdo.toml model --corner ff_hot --at temp=-20 --at vdd=1.8`, same commit and day) the bench stopped again in the transistors' rejection deck, whose operating point ended in NaN after source stepping failed, as in doc/notes/supply-crossings.md, so it printed no figure. Its two load-step files were written before that, and step_undershoot of sialdo_meas/model.py read from them by hand gives 53.2 mV for the model against 55.2 mV for the transistors, 3.7%.

The phase margins, noise and rejection of the model are unchanged, since the sink's slope at small droops is gmf as before. ss at 85 C and 1.8 V is still the widest gap: there the model undershoots 19 mV less than the transistors.

The model's records in doc/records/ were rerun with the exponential sink (`make records-model` and `make records-calibration` at commit eecafa7). The load steps moved, most with 1 us edges (57.2 to 69.9 mV at tt for 0.1 to 5 mA); the spectra and the calibration record came out as before, since neither depends on the sink's large-signal shape.

## Current limit and soft start

The model now holds the current limit as the circuit does: a sink at S1B of glim times the replica's pass current above ilim, through a softplus knee of ilim_knee. glim is 2/200 from the sizes (the replica is 1/200 of the pass device and its excess is mirrored twice out of S1B), and ilim_knee is 0.3 mA. ilim comes from the transistors' current in a 1 Ohm short. sialdo_meas/fit_limit.py runs loopcore, its bias and the pass device at DC into 1 Ohm with INN on VFB, so that the first stage puts its whole tail into S1B and the limit alone holds the pass current, and sets ilim to that current less the knee's inverse of itail over glim (about 3 mA). The model bench prints the transistors' and the model's short current. `signoff sim signoff/sialdo.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3` on 2026-12-25, on the tree of commit 4148683 with the limit's start values added, gave 17.67 and 17.93 mA at tt, 18.81 and 17.24 mA at ss_cold and 18.03 and 17.82 mA at ff_hot, with the undershoot within 0.57, 5.54 and 0.22% of the transistors'. The clamp of S1B that the limit arms for the release is not in the model, since no model row covers the release.

The limit's cascode bias draws 1 uA from VOUT, which the fast path's fixture sees as about 25 uS at VOUT. That conductance bent the coupling's start value (cc read 0.76 nF at tt) and stopped the fit, so the admittance fit now carries a conductance gvout beside the fast path's own terms. gvout is not in the model card, as it is tiny beside the pass device's output conductance.

The soft start is a linear ramp at soft_rate (0.3 V/us at INP) towards the lower of INP and VFB plus soft_clamp (0.1 V), as refsel's follower does. Neither is fitted; only the calibration record runs through the soft start.

## Failures on the way

- With cff alone the fit of GATE against VIN stopped at a residual of 0.175 at tt (bound 0.15). GATE follows VIN by 0.897 at 10 Hz and 0.1 mA, and the model by 1. We added gvss.
- gvss was first the mean of both loads' readings, with a check that they agree within 30%. At ss_cold the 5 mA reading was negative (GATE moved 1.02 times VIN) and at ff_hot the two differed by 35%, so both runs stopped. gvss now comes from 0.1 mA alone.
- vexp_sink ran to its 5 V bound with no effect on the fit at tt, because the sink half is now bounded. It was removed.
- ilim_sink was first the peak sink current of the step to VSS (49.5 uA at tt). The undershoot error at ss_cold was then 20.5%. Taking the level held through the step (46.9 uA at tt) brought it to 16.8%.

The model's records in doc/records/ were regenerated with this model, the load-step and spectra records at commit 682090d and the calibration record at commit 76b5cd6.

## Attempts

| Attempt | Model | Transistors | tt error | Loop at tt, model against transistors |
|---|---|---|---|---|
| 1 | two gm-C stages, fast path with one pole | loadstep bench as it is | 14.8% (53.5 against 62.8 mV) | 58.1 and 51.1 deg against 64.1 and 63.8 deg |
| 2 | as 1, with the mirror's pole in half the pair's signal and the capacitance at INN | loadstep bench as it is | 11.4% (55.6 against 62.8 mV) | 62.4 and 60.6 deg, 5.9 and 14.3 MHz, against 64.1 and 63.8 deg, 5.8 and 14.9 MHz |
| 3 | as 2 | step at 40 us | 1.9% | as 2 |
| 4 | as 2 | from the operating point | 2.9% | as 2 |
| 5 | as 2, bounded fit, rz held and c2 removed | from the operating point | 2.9% | 62.4 and 60.6 deg |

Attempt 1 missed the loop's phase above 10 MHz. The amplifier's input response at 30 MHz lagged the fit by 30 degrees, and the divider's 15 kOhm at INN with the pair's 0.44 pF adds a pole that the model did not have. Attempts 3 and 4 follow doc/notes/model-loadstep-settling.md. At ss_cold the transistors had not settled by 40 us, so attempt 4 stands. Its errors are 2.9% at tt, 8.2% at ss_cold and 1.2% at ff_hot.
