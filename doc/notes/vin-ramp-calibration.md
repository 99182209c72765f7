# Calibration on a rising VIN

The vin_ramp bench ramps VIN from 0 to vdd in 20 us with EN and VDDD high. At ff_hot the lock-out releases at about 12.7 us, when VIN is near 2.1 V and still rising at 0.165 V/us, so the bias settling phase and most of the search run while VIN moves by another 1.2 V. The run ends with VOUT at 1.2070 V, 7.0 mV high against the 6 mV row, while the same corner with VREF late by 25 us (calibration after VIN has settled) ends 0.27 mV off.

| Corner | VREF | VGOOD rises (us) | VIN at the end of the ramp (us) | VOUT error at the end (mV) |
|---|---|---|---|---|
| tt | from the start | 16.8 | 20 | 0.59 |
| ss_cold | from the start | 27.3 | 20 | 0.12 |
| ff_hot | from the start | about 12.5 | 20 | 6.99 |
| ff_hot | late by 25 us | about 25 | 20 | 0.27 |

At tt the release also falls inside the ramp and the error rises from 0.26 mV (startup bench) to 0.59 mV. The code found during a ramp is taken with the bias and the first stage still following VIN, so it is the code of a moving operating point.

This is not fixed yet, and the vin_ramp_error row fails at ff_hot. Two ways out are open:

- hold the sequencer's release for a fixed time after VGOOD rises, longer than the slowest supply ramp that the datasheet allows, which belongs in the sequencer's timing.
- give the lock-out a rising-edge delay of that length on VGOOD alone, so that the bias is already on and settled when the search starts.

The figures are from `signoff sim signoff/sialdo.toml vin_ramp --corner tt --at vref_delay=0,25u` and the same with `--corner ss_cold,ff_hot`, on the schematic.
