# sialdo

sialdo is a low-dropout regulator for the receive front end of an optical link on IHP SG13G2. It turns a 1.8 to 3.3 V rail into 1.2 V at 0.1 to 5 mA for a transimpedance amplifier, with 100 pF of on-chip cap_cmim as its only output capacitor. Two paths share the pass gate and form one PI loop. The error amplifier integrates and sets the output, and a fast path senses droop through a coupling capacitor and drives the gate both ways. At every enable a 5-bit SAR search nulls the error amplifier's offset with a current DAC, judged by a StrongARM comparator. An undervoltage lock-out holds the regulator off and the sequencer in reset until VIN and VREF are valid.

The control core (loopcore: the error amplifier, the fast path and the trim DAC) is drawn by a gdstk script and simulated from its extraction. The other blocks are simulated from their schematics.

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

## Results

Every figure below is from the spec/table.md of `signoff run signoff/sialdo.toml` in the CI run of 2026-12-24 on this 8-core machine (`.ci/run` on a clean clone). Every figure is from the schematic; the core is not drawn yet. The worst of the three corners is given (tt at 2.5 V and 27 C, ss_cold at 1.8 V and -20 C, ff_hot at 3.3 V and 85 C), and the mismatch rows take the worst of 30 samples at tt. The last three rows are the project's own. Stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| Output error at 1 mA after calibration, typical | at most 6 | 0.56085 | mV | tt | schematic | met |
| Output error at 1 mA after calibration | at most 6 | 0.61372 | mV | ff_hot | schematic | met |
| Enable until the output is within 1% with calibration done | at most 20 | 11.289 | us | tt | schematic | met |
| Output error at 1 mA after calibration, mismatch run | at most 6 | 1.8637 | mV | tt sample 7 | schematic | met |
| Output error at 1 mA before trim, mismatch run | no limit | 0.973 | mV | tt sample 1 | schematic | measured (stretch) |
| Ground current at 0.1 mA load, calibration idle | at most 150 | 142.1 | uA | tt | schematic | met |
| Undershoot, 0.1 to 5 mA step with 1 us edges | at most 150 | 140.98 | mV | ss_cold | schematic | met |
| Time from the step's start until within 1% of final | at most 3 | 1.0373 | us | ss_cold | schematic | met |
| Loop phase margin at 0.1 mA, Tian injection at the pass gate | at least 45 | 59.702 | deg | ff_hot | schematic | met |
| Loop phase margin at 5 mA, Tian injection at the pass gate | at least 45 | 49.842 | deg | ff_hot | schematic | met |
| Supply rejection at DC, 5 mA, VIN 1.8 V | at least 50 | 77.116 | dB | ss_cold vdd=1.8 | schematic | met |
| Supply rejection at 100 kHz, 5 mA, VIN 1.8 V | at least 20 | 28.633 | dB | ss_cold vdd=1.8 | schematic | met |
| Supply rejection at 100 kHz, stretch | at least 30 | 28.633 | dB | ss_cold vdd=1.8 | schematic | missed (stretch) |
| Output noise 10 Hz to 1 MHz at 5 mA | at most 80 | 62.2 | uVrms | ff_hot | schematic | met |
| Output noise 10 Hz to 1 MHz at 5 mA, stretch | at most 40 | 62.2 | uVrms | ff_hot | schematic | missed (stretch) |
| Verilog-A model against transistors, load-step undershoot | at most 20 | not built | % |  |  | open, in signoff/pending |
| Self-checking bench failures, sequencer and SAR | at most 0 | not built |  |  |  | open, in signoff/pending |
| Unknown outputs after reset in Icarus | at most 0 | not built |  |  |  | open, in signoff/pending |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | not built | ns |  |  | open, in signoff/pending |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | not built | ns |  |  | open, in signoff/pending |
| Router violations after detailed routing | at most 0 | not built |  |  |  | open, in signoff/pending |
| Lowest loop phase margin over 0.1, 0.3, 1, 2 and 5 mA | at least 45 | 49.842 | deg | ff_hot | schematic | met |
| Output error at 1 mA after calibration, with about 4.6 mV of input offset planted on S1A | at most 6 | 0.95254 | mV | ff_hot | schematic | met |
| Output error at 1 mA after calibration, with about 4.6 mV of input offset planted on S1B | at most 6 | 0.8347 | mV | ss_cold | schematic | met |

The verdict of that run is SIGNOFF OPEN: every row of the transistors is met, and the model, the logic's bench and flow, the core's layout and the datasheet are still open in signoff/pending. The planted fault (the fast path's coupling capacitors left open) was caught by the undershoot row. The whole CI run took 470 s of wall time.

## Use

| Port | Level | Function |
|---|---|---|
| VIN | 1.8 to 3.3 V | input rail |
| VSS | 0 V | ground |
| VDDD | 1.08 to 1.32 V | rail of the sequencer, the buffers and the comparator's output latch |
| VOUT | 1.2 V | 0.1 to 5 mA |
| VREF | 0.6 V | reference, no DC load once the soft start has ended |
| IBIAS | 1 uA | current sourced into the pin |
| CLK | VDDD | 10 MHz, free running |
| EN | VDDD | low holds the pass device off and resets the logic; may be high before VIN is valid |
| READY | VDDD | high once calibration and soft start are done |

The lock-out releases when VIN rises through 1.70 to 1.75 V with VREF present, and trips when VIN falls below 1.35 to 1.50 V. While it holds, the regulator behaves as with EN low. Once EN is high and the lock-out has released, the sequencer holds CAL for 8 us of bias settling and a 6 us search, releases the pass gate into a 4 us soft start, and raises READY 2 us after it, about 20 us after EN. VOUT is within 1% of 1.2 V about 16 us after EN. The 8 us also let a VIN ramp of up to 20 us from 0 V end before the search starts.

VIN should not rise fast while the regulator runs. A ramp from 1.8 to 3.3 V in 10 us at 1 mA lifted VOUT to 1.67 V at tt (doc/notes/line-transient.md), and no row of the specification covers it yet.

## Commands

The project needs ngspice, Icarus Verilog, Python 3 with the packages in requirements.txt (numpy, pytest, matplotlib, gdstk 1.0.2 and klayout), the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository.

```
python3 -m pip install -r requirements.txt   # set-up
make startup     # start-up bench at tt: calibration, soft start and regulation at 1 mA, with its figures
make layout      # draws the loop core into build/gds/loopcore.gds from the kit's PCells
signoff run signoff/loopcore.toml -j 2   # DRC, LVS and the DC gain row of the drawn loop core
make rulecheck   # LU.b and the wide-metal spacing on the drawn loop core, which CI also runs
.ci/run          # CI: installs, builds, then runs make check (pytest, signoff run on each configuration, the open list)
```

The block benches of levelshift, trimdac (on loopcore), refsel and comparator are one deck each in benches/blocks/, run by signoff at every corner and at the temperature and supply crossings, for example `signoff sim signoff/sialdo.toml levelshift --corner ss_cold --at vdd=3.3`. The other decks there (loop_*.sp and trimdac_mismatch.sp) are run by hand from the project's root after `make models`, for example `SPICE_USERINIT_DIR=sim ngspice -b benches/blocks/loop_gain.sp`.

`signoff run` ends with a verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written |
| rtl/ | the sequencer and SAR |
| benches/ | sign-off benches, one ngspice deck each; benches/blocks/ holds the block benches |
| layout/ | the loop core's gdstk script (loopcore.py) and its picture's script (plot.py, doc/loopcore.png) |
| sim/ | decks run by hand through sim/records.toml and recorded in doc/notes (pinned-code sweeps, the search against the best code, lock-out dips, the line transient) |
| sialdo_meas/ | measurement code run as the benches' post (Tian loop gain, noise, undershoot, settling) |
| scripts/gmid.py | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice sweeps (doc/gmid.png) |
| scripts/rulecheck.py | the kit's LU.b and wide-metal spacing rules, which the sign-off DRC does not check, on build/gds/loopcore.gds (`make rulecheck`) |
| signoff/ | sign-off configuration, the locked limits and the open list |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and notes on design failures |
