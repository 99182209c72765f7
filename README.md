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

Every figure below is from build/signoff/sialdo/spec/table.md of `signoff run signoff/sialdo.toml` in the CI run of 2026-12-25 on this 8-core machine (`.ci/run` on a clean clone beside ../shared with an empty HOME, 1450 s of wall time). The worst of the three corners is given (tt at 2.5 V and 27 C, ss_cold at 1.8 V and -20 C, ff_hot at 3.3 V and 85 C), or of the crossings where a row has them. The mismatch rows take the worst of 30 samples at tt, and the untrimmed row, which has no limit, gives the greatest of its 30 values. Stretch rows gate nothing.

Every row simulates loopcore (the error amplifier, the fast path and the trim DAC) from the extraction of its drawn layout, with the other blocks from their schematics. The rows that the specification judges on the extracted netlist (noise, undershoot, settling, both phase margins and the rejection rows) are marked "as required", and the other rows are judged on the same netlist. The rows after the logic's are the project's own.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Output error at 1 mA after calibration, typical | at most 6 | 0.13622 | mV | tt | loopcore extracted | met |
| Output error at 1 mA after calibration | at most 6 | 0.13622 | mV | tt | loopcore extracted | met |
| Enable until the output is within 1% with calibration done | at most 20 | 17.431 | us | ss_cold | loopcore extracted | met |
| Output error at 1 mA after calibration, mismatch run | at most 6 | 2.3283 | mV | tt sample 14 | loopcore extracted | met |
| Output error at 1 mA before trim, mismatch run | no limit | 6.412 | mV | tt, greatest of 30 | loopcore extracted | measured (stretch) |
| Ground current at 0.1 mA load, calibration idle | at most 150 | 138.54 | uA | tt | loopcore extracted | met |
| Undershoot, 0.1 to 5 mA step with 1 us edges | at most 150 | 132.43 | mV | ss_cold | loopcore extracted, as required | met |
| Time from the step's start until within 1% of final | at most 3 | 1.0351 | us | ss_cold | loopcore extracted, as required | met |
| Loop phase margin at 0.1 mA, Tian injection at the pass gate | at least 45 | 63.556 | deg | ff_hot | loopcore extracted, as required | met |
| Loop phase margin at 5 mA, Tian injection at the pass gate | at least 45 | 61.962 | deg | ff_hot | loopcore extracted, as required | met |
| Supply rejection at DC, 5 mA, VIN 1.8 V | at least 50 | 82.8 | dB | ss_cold vdd=1.8 | loopcore extracted, as required | met |
| Supply rejection at 100 kHz, 5 mA, VIN 1.8 V | at least 20 | 29.223 | dB | ss_cold vdd=1.8 | loopcore extracted, as required | met |
| Supply rejection at 100 kHz, stretch | at least 30 | 29.223 | dB | ss_cold vdd=1.8 | loopcore extracted, as required | missed (stretch) |
| Output noise 10 Hz to 1 MHz at 5 mA | at most 80 | 62.078 | uVrms | ff_hot | loopcore extracted, as required | met |
| Output noise 10 Hz to 1 MHz at 5 mA, stretch | at most 40 | 62.078 | uVrms | ff_hot | loopcore extracted, as required | missed (stretch) |
| Verilog-A model against transistors, load-step undershoot | at most 20 | not built | % |  |  | open, in signoff/pending |
| Self-checking bench failures, sequencer and SAR | at most 0 | not built |  |  |  | open, in signoff/pending |
| Unknown outputs after reset in Icarus | at most 0 | not built |  |  |  | open, in signoff/pending |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | not built | ns |  |  | open, in signoff/pending |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | not built | ns |  |  | open, in signoff/pending |
| Router violations after detailed routing | at most 0 | not built |  |  |  | open, in signoff/pending |
| Lowest loop phase margin over 0.1, 0.3, 1, 2 and 5 mA | at least 45 | 60.509 | deg | ff_hot | loopcore extracted | met |
| Output error at 1 mA after calibration, with about 4.6 mV of input offset planted on S1A | at most 6 | 0.43917 | mV | ff_hot ioff_s1a=0.8u | loopcore extracted | met |
| Output error at 1 mA after calibration, with about 4.6 mV of input offset planted on S1B | at most 6 | 0.44803 | mV | ff_hot ioff_s1b=0.8u | loopcore extracted | met |
| VOUT's distance from 1.2 V at the supply-rejection bench's operating point | at most 24 | 2.1413 | mV | ff_hot | loopcore extracted | met |
| VOUT's distance from 1.2 V at the noise bench's operating point | at most 24 | 2.1413 | mV | ff_hot | loopcore extracted | met |
| VOUT's distance from 1.2 V at the loop-gain bench's 0.1 mA operating point | at most 24 | 0.90045 | mV | ff_hot | loopcore extracted | met |
| VOUT's distance from 1.2 V at the loop-gain bench's 5 mA operating point | at most 24 | 2.1413 | mV | ff_hot | loopcore extracted | met |
| Output error at 1 mA after EN fell during the trim search and rose 2 us later | at most 6 | 0.1618 | mV | ss_cold | loopcore extracted | met |
| Start-up output error in trim codes (0.87 mV at VOUT each), signed | at least -1, at most 1 | -0.15658 | LSB | tt | loopcore extracted | met |
| Level shifter, farthest that OUT or OUTB settles from its rail | at most 50 | 8.5811e-05 | mV | ff_hot temp=85 vdd=3.3 | loopcore extracted | met |
| Level shifter, slowest edge from IN to OUT or OUTB, 20 fF and one hv inverter on each | at most 20 | 7.4588 | ns | ss_cold temp=85 vdd=1.8 | loopcore extracted | met |
| Level shifter, highest OUT while VIN rises with VDDD absent, so the regulator stays held | at most 300 | 121.42 | mV | ss_cold temp=-20 vdd=3.3 | loopcore extracted | met |
| Trim DAC in loopcore, smallest code step, at least three quarters of the 38 nA LSB, so monotonic | at least 28 | 34.746 | nA | ss_cold temp=-20 vdd=1.8 | loopcore extracted | met |
| Trim DAC in loopcore, largest code step, at most a quarter above the 38 nA LSB | at most 48 | 41.232 | nA | ff_hot temp=85 vdd=3.3 | loopcore extracted | met |
| Trim DAC in loopcore, shift of the fractional unit when CAL_H falls, designed near 0.35 code | at least 0.25, at most 0.45 | 0.31347 | codes | ff_hot temp=-20 vdd=3.3 | loopcore extracted | met |
| refsel, current drawn from the VREF pin during CAL and after soft start | at most 1 | 0.063756 | nA | ff_hot temp=85 vdd=1.8 | loopcore extracted | met |
| refsel, INP and INN from VREF during CAL, INP from VREF and INN from VFB after soft start | at most 50 | 0.79417 | uV | ff_hot temp=85 vdd=1.8 | loopcore extracted | met |
| refsel, CAL_H fall until INP is within 1 mV of VREF, inside the 4 us soft-start phase | at most 4 | 3.4103 | us | ss_cold temp=85 vdd=1.8 | loopcore extracted | met |
| refsel, INP 18 ns after CAL_H falls, so the ramp starts near VSS | at most 100 | 64.845 | mV | ff_hot temp=-20 vdd=3.3 | loopcore extracted | met |
| Comparator, wrong decisions out of seven on 1 mV of either sign from equal 5 kOhm sources | at most 0 | 0 |  | tt temp=-20 vdd=1.8 | loopcore extracted | met |
| Comparator, wrong decisions out of seven on 10 mV of either sign with 500 kOhm behind INN, as S1B | at most 0 | 0 |  | tt dv=10m rs1b=500k temp=-20 vdd=1.8 | loopcore extracted | met |
| Comparator, STROBE rise until OUT crosses half VDDD, within half of the 100 ns strobe | at most 50 | 8.3227 | ns | ss_cold temp=85 vdd=1.8 | loopcore extracted | met |
| VIN at which the lock-out releases, rising at 1 mV/us | at least 1.7, at most 1.75 | 1.734 | V | ss_cold temp=-20 vdd=1.8 | loopcore extracted | met |
| VIN at which the lock-out trips, falling at 1 mV/us | at least 1.35, at most 1.5 | 1.4139 | V | ss_cold temp=-20 vdd=1.8 | loopcore extracted | met |
| VREF at which the lock-out trips, falling at 3 mV/us | at least 0.3, at most 0.5 | 0.33396 | V | ff_hot temp=85 vdd=1.8 | loopcore extracted | met |
| Time constant of the lock-out's divider tap | at least 1 | 1.278 | us | ff_hot temp=85 vdd=3.3 | loopcore extracted | met |
| Lock-out current from VIN at 3.3 V | at most 3 | 1.6088 | uA | ff_hot temp=85 vdd=3.3 | loopcore extracted | met |
| Highest VOUT above 1.2 V, VIN ramped from 0 in 20 us | at most 100 | 22.05 | mV | ss_cold vref_delay=0 | loopcore extracted | met |
| Output error at 1 mA at the end of the VIN ramp run | at most 6 | 0.9913 | mV | ff_hot vref_delay=0 | loopcore extracted | met |
| READY high while VOUT is outside 1.2 V +-1% on a VIN ramp (1 if so) | at most 0 | 0 |  | tt vref_delay=0 | loopcore extracted | met |

The verdict of that run for sialdo is SIGNOFF OPEN: every transistor row is met, and the model, the logic's bench and flow and the datasheet are open in signoff/pending. Both planted faults were caught: the bias block with its enable cut, by the operating-point row of the supply-rejection bench, and the sink half's coupling capacitor drawn on VIN, by the undershoot row. signoff/loopcore.toml ended in SIGNOFF PASS: DRC clean, LVS matched, the amplifier's DC gain row met at the three corners, and its planted layout fault (the Miller capacitor's plate on S1A) caught by LVS. The drawn core is 46,540 um2 (doc/loopcore.png).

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

## Datasheet

doc/datasheet.md is the datasheet. Its curves in doc/datasheet/ are written by `make datasheet` (scripts/datasheet.py), which runs its own benches into build/datasheet/ at two cores, and each curve names the commit of its runs. The decks that the CI benches lack (the supply rejection against frequency, and the start-up with READY and the trim code) are in sim/datasheet/ and run through sim/datasheet.toml, which is kept out of CI. `python3 scripts/datasheet.py --only startup` reruns one part, and `--samples 3` shortens the mismatch run.
