# Power good

pgood tells the sequencer whether the output is in regulation. It compares VFB with about 0.9 VREF, filters the result for about 1 us, and gives PGOOD on VDDD. The sequencer uses it to leave DONE after a collapse of the output (a short, an overload) and to rerun the soft start once PGOOD is back.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | comparator, bias and filter |
| VSS | ground | 0 V | |
| VDDD | supply | 1.08 to 1.32 V | output stage |
| VFB | input | 0.6 V in regulation | divider midpoint, gate only |
| VREF | input | 0.6 V | gate only |
| EN_H | input | VIN | low: bias off, filter emptied, PGOOD low |
| PGOOD | output | VDDD | high once VFB has been above the threshold for the filter time |

## Design

VREF is a high-impedance pin with no DC load, and VFB is the divider's 30 kOhm midpoint, so the threshold cannot come from a divider. The comparator is a PMOS pair with one unit on VFB against four in parallel on VREF. The pair balances with VFB nVt ln 4 below VREF, about 40 to 60 mV over -20 to 85 C in weak inversion. The runs below give 51 to 78 mV (0.87 to 0.915 VREF), since the single VFB unit carries half the tail and is near moderate inversion. The threshold depends on the size ratio and the temperature, and only weakly on the bias current, so the bias can come from a resistor to VIN.

The comparator drives a common-source stage with a current load, then two inverters. The second one charges or empties DEL (2 pF) through 0.72 MOhm of rppd, and a stacked inverter reads DEL near half VIN. Both edges are therefore delayed by about 0.7 RC, near 1 us at any VIN. rppd is used for its low temperature coefficient. The last stage is an hv inverter on VDDD, whose gates take the VIN-level signal directly, and an lv inverter, as in the lock-out's VDDD copy. With VDDD absent PGOOD is low.

While EN_H is low the bias branch is open, its diode is pulled to VIN so every copy is off, the gain stage's output is held low and DEL is emptied. PGOOD then stays low, and after EN_H rises it needs the full filter time to go high.

## Current

The resistor branch carries about 0.65 uA at tt (0.3 to 1.3 uA over the corners and crossings), the comparator tail half of that and the gain stage's load an eighth. The filter and the inverters draw nothing when settled. The bench measures 1.06 uA from VIN at tt with PGOOD high (0.51 uA at ss_cold, 2.16 uA at ff_hot).

## Results

`signoff sim signoff/sialdo.toml pgood --corner C --samples 0 -j 1` at commit 0ca1483 (the same figures as at 0723d12, where XMREF was four m= copies), each range over the four crossings of the corner (-20 and 85 C, 1.8 and 3.3 V). VREF comes from 0.6 V through 1 kOhm.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VFB at PGOOD fall, falling at 2 mV/us (VREF) | 0.85 to 0.95 | 0.874 to 0.915 | 0.876 to 0.914 | 0.870 to 0.914 |
| VFB at PGOOD rise, rising at 2 mV/us (VREF) | 0.85 to 0.95 | 0.884 to 0.927 | 0.888 to 0.929 | 0.878 to 0.924 |
| lowest PGOOD on a 75 mV dip of 300 ns (V) | no trip | 1.2 | 1.08 | 1.32 |
| drop to 0.45 V until PGOOD falls (us) | 2 | 1.05 to 1.08 | 1.24 to 1.28 | 0.87 to 0.89 |
| end of the drop until PGOOD rises (us) | | 0.68 to 0.78 | 0.69 to 0.84 | 0.64 to 0.71 |
| EN_H rise until PGOOD rises (us) | | 1.18 to 1.42 | 1.42 to 1.77 | 0.96 to 1.11 |
| PGOOD's distance from VDDD's rails (mV) | 50 | under 0.001 | under 0.001 | under 0.01 |
| highest PGOOD while EN_H is low (V) | 0.1 | under 1e-6 | under 1e-6 | under 1e-5 |
| current from VIN (uA) | 2 at tt | 0.59 to 1.68 | 0.51 to 1.41 | 0.75 to 2.16 |

The 300 ns dip leaves DEL above 80% of VIN, so even a dip twice as long would not trip. The rising threshold sits about 1% above the falling one because the 2 mV/us ramp moves 2 mV during each filter delay.

## Not done

- pgood is not yet wired into core or simulated with the regulator. Its current (about 1 uA at tt) will add to the ground-current row.
- No mismatch run. The pair's offset adds directly to the threshold, whose window has 30 mV of room on each side at the nominal.
- The threshold has no built-in hysteresis. Noise on VFB near the threshold is left to the filter.
