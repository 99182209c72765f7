# Margin before the core is drawn

The drawn core adds capacitance on S1A, S1B, GATE and the fast path's sense nodes, so we aimed on the schematic for at most 125 mV of undershoot and at least 52 degrees of phase margin at every corner before drawing. The starting point was 141.1 mV at ss_cold and 49.9 degrees at 5 mA at ff_hot (crossover 11.9 MHz). Each attempt was one `signoff sim` run of loadstep at ss_cold and loopgain at ff_hot on the schematic, made on 2026-12-25.

| Attempt | Change from the starting point | Undershoot at ss_cold (mV) | Margin at 5 mA, ff_hot (deg) |
|---|---|---|---|
| A | NADAPT output mirror from eight to ten times I_adapt | 154.6 | 48.0 |
| B | as A, second stage 32 uA instead of 40 | 150.6 | 50.9 |
| C | as A, Cm 4.0 pF instead of 4.5 | 144.6 | 45.4 |
| D | NADAPT six times I_adapt | 126.5 | 49.3 |
| E | NADAPT four times I_adapt | 110.4 | 43.2 |
| F | fast-path output mirrors 0.5 um long (5/0.5 PMOS, 2.5/0.5 NMOS), same W/L | 141.2 | 65.4 |
| F + D | both | 126.1 | 65.4 |
| F + E | both | 109.3 | 57.8 (55.7 at 1 and 2 mA, gain margin 10.2 dB) |
| F + D, Cm 4.2 pF | chosen | 121.2 | 64.8 |

What we learned:

- The margin at 5 mA was not set by the gate pole. The fast path's mirrors (a 10/1 diode at 4 uA with five like outputs) put a pole near 35 MHz, which took close to 18 degrees at the 12 MHz crossover. Shortening them to 0.5 um at the same W/L moved that pole up about four times and gave 15 degrees back at no current.
- More NADAPT lowered the margin rather than raising it, because a larger gm2 shrinks the fast path's gain G_f at 5 mA and moves the PI zero k/G_f toward the crossover. It also deepened the undershoot, since gm2 rises during the ramp and the fast path's current lands on a smaller 1/gm2. Six times I_adapt keeps the gate pole clear (gain margin 12 dB or more) and is better for both rows.
- With the mirrors fixed, Cm could come down to 4.2 pF for more integral gain.

The chosen design gave, in the same kind of runs: undershoot 62.1 mV at tt and 61.8 mV at ff_hot, margin at 5 mA 65.9 degrees at tt and 66.4 at ss_cold, the lowest over the five loads 64.6 at ff_hot, ground current 143.7 uA at tt (before uvlo), supply rejection at ss_cold 82.7 and 28.9 dB, and noise at ff_hot 62.3 uVrms.
