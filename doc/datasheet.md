# sialdo datasheet

sialdo is a low-dropout regulator for the receive front end of an optical link on IHP SG13G2. It turns a 1.8 to 3.3 V rail into 1.2 V at 0.1 to 5 mA for a transimpedance amplifier (TIA). Its only output capacitor is 100 pF of on-chip cap_cmim, so no pin or external part is needed at VOUT.

The loop has two paths that share the pass gate and together form one PI loop. The error amplifier is a two-stage Miller amplifier that integrates and sets the output level. The fast path senses output droop through a coupling capacitor and drives the gate in both directions, which damps the loop and carries the edge of a load step. At every enable a 5-bit SAR search nulls the error amplifier's offset with a current DAC, judged by a StrongARM comparator. An undervoltage lock-out holds the regulator off and the sequencer in reset until VIN and VREF are valid.

Every device in the VIN domain is sg13_hv. The sequencer (rtl/sialdo_ctrl.sv) and the interface buffers run from VDDD on sg13g2_stdcell.

## Block diagram

```
 VREF ──►┌──────────────────── core ─────────────────────────┐
         │ refsel ─► loopcore: ea (PMOS pair, mirror, CS, Cm) ┼─► GATE ─► passfb: pass PMOS, rppd divider, 100 pF ─► VOUT
         │              │ S1A/S1B          ▲                   │    ▲                              │ VFB
         │              │        trimdac ◄─┴─ TRIM             │    │                              │
         │          fastpath (Cc from VOUT, push-pull) ────────┼────┘                              │
 IBIAS ─►│ bias (filtered, load replica), levelshift, uvlo     │◄──────────────────────────────────┘
         └──────────┬─────────────────────────────┬───────────┘
                    │ S1A, S1B                    │ VGOOD
              comparator (hv StrongARM) ─► CMP ─► sialdo_ctrl (SystemVerilog, VDDD) ◄── CLK, EN
                    ▲ STROBE                     │ CAL, SSDONE, STROBE, TRIM[4:0], READY
```

The control core (loopcore: the error amplifier, the fast path and the trim DAC) is drawn by layout/loopcore.py and is 46,540 um2. Every transistor figure below simulates loopcore from the extraction of that layout, with bias, refsel, uvlo, levelshift, passfb and the comparator from their schematics.

![Drawn loop core](datasheet/loopcore.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | input rail |
| VSS | ground | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | rail of the sequencer, the buffers and the comparator's output latch |
| VOUT | output | 1.2 V | regulated output, 0.1 to 5 mA |
| VREF | input | 0.6 V | reference, no DC load once the soft start has ended |
| IBIAS | input | 1 uA | current sourced into the pin, which sits on an NMOS diode to VSS |
| CLK | input | VDDD | 10 MHz, free running |
| EN | input | VDDD | low holds the pass device off, turns the bias off and resets the logic |
| READY | output | VDDD | high once calibration and soft start are done |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.8 | 2.5 | 3.3 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Load current | 0.1 | | 5 | mA |
| VREF | | 0.6 | | V |
| IBIAS | | 1 | | uA |
| CLK frequency | | 10 | | MHz |

The three corners of every run are tt (2.5 V, 27 C, VDDD 1.2 V), ss_cold (ss, 1.8 V, -20 C, VDDD 1.08 V, passives wcs) and ff_hot (ff, 3.3 V, 85 C, VDDD 1.32 V, passives bcs). The mismatch run has 30 samples at tt with fixed seeds.

## Electrical characteristics

The last column is the worst figure of each row in the README's table of the CI run of commit 79001d9 (`signoff run signoff/sialdo.toml`), which also set each row's status. Min, Typ and Max are from the datasheet runs of commit 427b2bd (`make datasheet`, build/datasheet/characteristics.md). That commit differs from 79001d9 only in the README, the design review and the datasheet's own files, so both runs simulate the same circuit, and every worst figure that they share agrees to the digits shown. Typ is the tt figure, or the median for a mismatch row. Min and Max run over the three corners or over the samples, with the corner or sample in parentheses.

Every figure is from transistors, with loopcore extracted and the other blocks from their schematics. No figure in this table comes from the model. The ground-current row is judged at tt alone.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Worst in CI (79001d9) |
|---|---|---|---|---|---|---|---|
| Output error after calibration | 1 mA | 0.0196 (ff_hot) | 0.136 | 0.136 (tt) | mV | at most 6 | 0.13622, tt |
| Output error after calibration, mismatch run | 1 mA, 30 samples at tt | 0.046 (sample 20) | 0.627 | 2.33 (sample 14) | mV | at most 6 | 2.3283, sample 14 |
| Output error before trim, mismatch run | 1 mA, code 10000, 30 samples at tt | 0.001 (sample 2) | 1.41 | 6.41 (sample 12) | mV | none | 6.412, greatest of 30 |
| Start-up residual in trim codes, signed | 1 mA, 0.87 mV a code | -0.157 (tt) | -0.157 | +0.080 (ss_cold) | LSB | -1 to 1 | -0.15658, tt |
| Enable until VOUT is within 1%, calibration done | 1 mA | 16.3 (tt) | 16.3 | 17.4 (ss_cold) | us | at most 20 | 17.431, ss_cold |
| Ground current, calibration idle | 0.1 mA | 104.8 (ss_cold) | 138.5 | 144.6 (ff_hot) | uA | at most 150 at tt | 138.54, tt |
| Undershoot | 0.1 to 5 mA, 1 us edges | 62.3 (ff_hot) | 62.8 | 132.4 (ss_cold) | mV | at most 150 | 132.43, ss_cold |
| Settling to within 1% | from the step's start | 1.02 (tt) | 1.02 | 1.04 (ss_cold) | us | at most 3 | 1.0351, ss_cold |
| Phase margin | 0.1 mA | 63.6 (ff_hot) | 64.1 | 64.1 (tt) | deg | at least 45 | 63.556, ff_hot |
| Phase margin | 5 mA | 62.0 (ff_hot) | 63.8 | 64.6 (ss_cold) | deg | at least 45 | 61.962, ff_hot |
| Phase margin, lowest of 0.1, 0.3, 1, 2 and 5 mA | | 60.5 (ff_hot) | 63.7 | 64.1 (ss_cold) | deg | at least 45 | 60.509, ff_hot |
| Supply rejection at DC | 5 mA, VIN 1.8 V | 82.8 (ss_cold) | 85.3 | 107.9 (ff_hot) | dB | at least 50 | 82.8, ss_cold |
| Supply rejection at 100 kHz | 5 mA, VIN 1.8 V | 29.2 (ss_cold) | 29.4 | 29.7 (ff_hot) | dB | at least 20 (stretch 30) | 29.223, ss_cold |
| Output noise, 10 Hz to 1 MHz | 5 mA | 53.0 (ss_cold) | 56.6 | 62.1 (ff_hot) | uVrms | at most 80 (stretch 40) | 62.078, ff_hot |
| Load-step undershoot, model against transistors | 0.1 to 5 mA | | | | % | at most 20 | not built |

The rejection rows are taken at VIN 1.8 V at every corner, and the noise rows at each corner's own VIN. The mismatch rows after calibration are from the startup_codes deck (sim/datasheet/startup.sp), which is the CI start-up bench with READY and the trim code written out. It gave 0.13622 mV at tt without mismatch, as the CI start-up bench does.

The following rows are not met or not built:

- Supply rejection at 100 kHz misses its 30 dB stretch row at every corner (29.2 dB at ss_cold), because GATE does not follow VIN in that band.
- Output noise misses its 40 uVrms stretch row (62.1 uVrms at ff_hot). Meeting it needs a lower divider impedance or a bypass across the divider's upper half.
- The agreement of the Verilog-A model with the transistors on the load-step undershoot is open, because the model is not built yet.

Noise is simulated by .noise with the logic pinned and the calibration idle. ngspice has no periodic noise analysis, so the clock's share of the output noise is not included.

## Calibration and start-up

Once EN is high and the lock-out has released, the sequencer runs through the phases below. The clock counts are RTL parameters of sialdo_ctrl.

| Phase | Clocks | Time at 10 MHz | State |
|---|---|---|---|
| EN synchroniser | 2 to 3 | 0.2 to 0.3 us | CAL rises, the bias turns on, trim at mid code 10000 |
| Bias | 80 | 8 us | pass gate held at VIN, both amplifier inputs at VREF, Cm off S1B |
| Search | 5 x 12 | 6 us | per bit 11 settling clocks and one STROBE clock, MSB first |
| Soft start | 40 | 4 us | CAL low, INP ramps from VSS to VREF, VOUT follows |
| Settle | 20 | 2 us | SSDONE high, INP tied to VREF |
| Done | | | READY high |

During the search the comparator reads S1B against S1A at the end of each STROBE clock, and each bit is kept or cleared by its sign. The search ends on the last code below balance. The regulated balance lies above the calibrated one, because the second stage sinks the load replica's current in regulation, so the sequencer adds one code when the search ends. Together with the DAC's fractional unit this centres the residual at tt and keeps it within one code (0.87 mV at VOUT) at every corner.

EN low, or VIN or VREF below the lock-out's thresholds, resets the sequencer at once and holds the pass device off. The next release runs the whole sequence again, calibration included. The lock-out releases when VIN rises through 1.70 to 1.75 V with VREF above 0.3 to 0.5 V, and trips when VIN falls below 1.35 to 1.50 V. Its divider tap is filtered with a time constant of at least 1 us. EN may be high before VIN is valid, since the lock-out then holds the same state.

The start-up deck at tt (curve below) raised EN at 1 us. CAL fell 14.3 us after EN, VOUT entered 1.2 V +-1% 16.3 us after EN and READY rose 20.3 us after EN. The final code was 16. Note that the specification's enable time (at most 20 us) is measured to VOUT's last entry into the 1% band with calibration done, not to READY, which rises 2 us after the soft start ends.

![Start-up at 1 mA, tt](datasheet/startup.png)

The 8 us bias phase also lets a VIN ramp of up to 20 us from 0 V end before the search starts, so that the search does not run on a rising supply.

## Application conditions

### Reference

VREF is switched onto both amplifier inputs during calibration and charges the soft-start RC when CAL falls. Its source impedance is part of the soft-start time constant (0.43 us at tt with 10 kOhm) and sets the droop at CAL fall.

- The top-level benches drive VREF from 0.6 V through 1 kOhm with 1 pF at the pin. The refsel block bench uses 10 kOhm. Higher source impedances were not run.
- VREF carries no DC current during calibration or once the soft start has ended (at most 0.064 nA over the refsel bench's corners and crossings in the CI run of 79001d9, against a 1 nA row).
- At CAL fall VREF gives up the charge of the 5 pF soft-start capacitor (3 pC) once per start. With 10 kOhm behind the pin this drooped VREF by 159 mV at tt in the refsel block bench (doc/notes/refsel-switch-charge.md). INP was within 1 mV of VREF at most 3.41 us after CAL fell in the same CI run (ss_cold at 85 C), inside the 4 us soft start.
- The benches use a noiseless VREF. VREF's own noise reaches VOUT with the divider's gain of 2 and adds to the output noise above.

### Load

The benches load VOUT with a model of the TIA: a current sink set to the load current and 2 pF to VSS. The sink's current fades below 0.2 V at VOUT, as a TIA draws its current only once its supply is up. The load steps in the characteristics have 1 us edges. Faster load edges and other load capacitances were not run.

### Supply

VIN should not rise fast while the regulator runs. A ramp from 1.8 to 3.3 V in 10 us at 1 mA lifted VOUT to 1.67 V at tt (doc/notes/line-transient.md), because the fast path's sink half senses droop against VIN. No row of the specification covers a VIN ramp while regulating.

## Curves

Each PNG in doc/datasheet/ is written by `make datasheet` (scripts/datasheet.py) from runs that it makes itself into build/datasheet/, and carries a footer naming the commit of those runs. The curves shown here are from the runs of commit 427b2bd, whose `make datasheet` took 64 minutes on two cores, 39 of them for the two mismatch runs.

| Curve | Runs | Netlist |
|---|---|---|
| datasheet/loopgain.png | loopgain bench at tt, ss_cold and ff_hot | loopcore extracted |
| datasheet/rejection_noise.png | psrr_sweep deck at the three corners at VIN 1.8 V, noise bench at the three corners | loopcore extracted |
| datasheet/startup.png | startup_codes deck at tt | loopcore extracted |
| datasheet/mismatch.png | untrimmed bench and startup_codes deck, tt samples 1 to 30 | loopcore extracted |
| datasheet/loopcore.png | layout/plot.py on build/gds/loopcore.gds | drawn layout |
| datasheet/loadstep.png | model bench at tt, transistors and model | not drawn yet |

![Loop gain at 0.1 and 5 mA](datasheet/loopgain.png)

![Supply rejection and output noise density](datasheet/rejection_noise.png)

![Output error before and after trim](datasheet/mismatch.png)

The two sets of samples in the mismatch curve are sorted separately. Over the 30 samples the error before trim has a standard deviation of 2.47 mV, and after calibration 0.95 mV, with final codes from 8 to 25. The untrimmed bench simulates sialdo and the start-up deck simulates sialdo_ms, and the two netlists draw their mismatch in a different order, so the same sample number is not the same die in both.

The load step of the transistors and the Verilog-A model overlaid is not drawn yet, because the model bench does not exist. `make datasheet` runs every other part and then exits non-zero for this one.

## Running

```
make datasheet                                             # every part, 30 mismatch samples, two cores
python3 scripts/datasheet.py --only loopgain,rejection     # some parts
python3 scripts/datasheet.py --only mismatch --samples 3   # a short mismatch run
python3 scripts/datasheet.py --only startup --no-run       # redraw from the runs in build/datasheet
```

The parts are loadstep, loopgain, rejection, startup, mismatch, core and table. The table part runs the start-up, ground-current, load-step and rejection benches at the three corners and writes build/datasheet/characteristics.md from their spec/values.csv, together with the loop-gain, noise and mismatch runs of the other parts.
