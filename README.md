# sialdo

sialdo is a low-dropout regulator for the receive front end of an optical link on IHP SG13G2. It turns a 1.8 to 3.3 V rail into 1.2 V at 0.1 to 5 mA for a transimpedance amplifier, with 100 pF of on-chip cap_cmim as its only output capacitor. Two paths share the pass gate and form one PI loop. The error amplifier integrates and sets the output, and a fast path senses droop through a coupling capacitor and drives the gate both ways. At every enable a 5-bit SAR search nulls the error amplifier's offset with a current DAC, judged by a StrongARM comparator.

```
 VREF ──►┌──────────────────── core ────────────────────┐
         │ refsel ─► ea (PMOS pair, mirror, CS, Cm) ─────┼─► GATE ─► passfb: pass PMOS, rppd divider, 100 pF ─► VOUT
         │              │ S1A/S1B          ▲              │    ▲                              │ VFB
         │              │            trimdac ◄── TRIM     │    │                              │
         │ fastpath (Cc from VOUT, push-pull into GATE) ──┼────┘                              │
 IBIAS ─►│ bias (filtered, load replica), levelshift      │◄──────────────────────────────────┘
         └──────────┬────────────────────────────────────┘
                    │ S1A, S1B
              comparator (hv StrongARM) ─► CMP ─► sialdo_ctrl (SystemVerilog, VDDD) ◄── CLK, EN
                    ▲ STROBE                     │ CAL, SSDONE, STROBE, TRIM[4:0], READY
```

## Results

RESULTS_TABLE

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
| EN | VDDD | low holds the pass device off and resets the logic; raise it after VIN and VDDD are valid |
| READY | VDDD | high once calibration and soft start are done |

After EN rises, the sequencer holds CAL for 2 us of bias settling and a 6 us search, releases the pass gate into a 4 us soft start, and raises READY at 15.2 us.

## Commands

The project needs ngspice, Icarus Verilog, Python 3 with the packages in requirements.txt, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository.

```
make startup     # start-up bench at tt: calibration, soft start and regulation at 1 mA, with its figures
.ci/run          # CI: installs, builds, then runs make check (pytest, signoff run on each configuration, the open list)
```

`signoff run` ends with a verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written |
| rtl/ | the sequencer and SAR |
| benches/ | sign-off benches, one ngspice deck each; benches/blocks/ holds block benches run by hand |
| sialdo_meas/ | measurement code run as the benches' post (Tian loop gain, noise, undershoot, settling) |
| scripts/gmid.py | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice sweeps (doc/gmid.png) |
| signoff/ | sign-off configuration, the locked limits and the open list |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and notes on design failures |
