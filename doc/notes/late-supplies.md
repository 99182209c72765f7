# Start-up with late supplies

The design review asks for two start-up runs at tt outside CI, one with VDDD late and one with EN raised after a late VIN. Each was a copy of the start-up bench in a scratch copy of the project, run with `signoff sim` at tt on the schematic, with the bench added to the configuration there:

- late VDDD: VDDD held at 0 V until 20 us and ramped up in 0.1 us, EN raised at 21 us, 45 us of run.
- late VIN: VIN and the bias supply ramped from 0 to 2.5 V between 5 and 6 us, EN raised at 10 us, 34 us of run.

| Figure | late VDDD | late VIN |
|---|---|---|
| VOUT while VDDD is absent, highest (V) | 1.5e-9 | |
| GATE while VDDD is absent, lowest (V) | 2.500 | |
| VOUT before EN, highest (mV) | | 48 |
| CAL high (us) | 21.2 to 29.2 | 10.3 to 18.3 |
| EN to the last entry into 1.2 V +-12 mV (us) | 11.2 | 11.3 |
| trim code | 10000 | 10000 |
| VOUT error at the end (mV) | 0.56 | 0.56 |

While VDDD is absent, EN is low with it and the level shifters hold, so the pass gate stays at VIN. Once VDDD and EN are up the sequence runs as in the start-up bench. With VDDD late, the bench's logic threshold (half of VDDD) is 0 V at the start, so its strobe-time measures found no crossing; the figures above were read from the written waveforms instead. The 48 mV on VOUT during the VIN ramp is coupling through the pass device while the gate follows VIN.
