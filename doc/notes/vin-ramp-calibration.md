# Calibration on a rising VIN

The vin_ramp bench ramps VIN from 0 to vdd in 20 us with EN and VDDD high. At ff_hot the lock-out releases at about 12.7 us, when VIN is near 2.1 V and still rising at 0.165 V/us, so the bias settling phase and most of the search run while VIN moves by another 1.2 V. The run ends with VOUT at 1.2070 V, 7.0 mV high against the 6 mV row, while the same corner with VREF late by 25 us (calibration after VIN has settled) ends 0.27 mV off.

| Corner | VREF | VGOOD rises (us) | VIN at the end of the ramp (us) | VOUT error at the end (mV) |
|---|---|---|---|---|
| tt | from the start | 16.8 | 20 | 0.59 |
| ss_cold | from the start | 27.3 | 20 | 0.12 |
| ff_hot | from the start | about 12.5 | 20 | 6.99 |
| ff_hot | late by 25 us | about 25 | 20 | 0.27 |

At tt the release also falls inside the ramp and the error rises from 0.26 mV (startup bench) to 0.59 mV. The code found during a ramp is taken with the bias and the first stage still following VIN, so it is the code of a moving operating point.

We fixed it in the sequencer. The bias phase now lasts 80 clocks (8 us) from the release instead of 30, so on this ramp the search starts at 20.7 us at ff_hot, after VIN has stopped. A rising-edge delay on VGOOD inside the lock-out would have done the same without a longer start-up, but it needs an analog timer that holds its length over the corners. The longer bias phase also lets the first stage settle further before the first decision (doc/notes/s1b-settling.md), and VOUT is now within 1% near 16 us after EN, as the start-up sequence planned.

With the change, `signoff sim signoff/sialdo.toml vin_ramp --corner tt,ss_cold,ff_hot --samples 0` on the drawn loop core gave, for VREF from the start and late by 25 us:

| Corner | Error at the end (mV) | Peak above 1.2 V (mV) | READY after VIN reaches 1.8 V (us) |
|---|---|---|---|
| tt | 0.17, 0.17 | 11.9, 11.9 | 22.7, 31.0 |
| ss_cold | 0.10, 0.14 | 22.1, 22.0 | 27.5, 25.6 |
| ff_hot | 0.99, 0.03 | 17.4, 16.4 | 21.7, 34.5 |

The first table's figures are from the schematic before the change, with `signoff sim signoff/sialdo.toml vin_ramp --corner tt --at vref_delay=0,25u` and the same with `--corner ss_cold,ff_hot`.
