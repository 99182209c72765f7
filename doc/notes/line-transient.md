# VOUT follows a fast rise of VIN

The U1 run of the lock-out (doc/notes/uvlo-dips.md) ramped VIN from 1.75 to 3.3 V in 10 us and VOUT rose with it to 1.87 V. A second run looked inside the loop: `sim/line.sp` regulates at 1 mA and tt from VIN 1.8 V, then ramps VIN to 3.3 V between 30 and 40 us (0.15 V/us), on the drawn loop core. It was run once by hand, `signoff sim sim/records.toml line --corner tt`.

| Time (us) | VIN (V) | VOUT (V) | VIN - GATE (V) | S1B (V) | VIN - XP (V) |
|---|---|---|---|---|---|
| 29.9 | 1.800 | 1.1997 | 0.776 | 0.840 | 0.687 |
| 32 | 2.100 | 1.2547 | 0.775 | 0.321 | 0.821 |
| 36 | 2.700 | 1.4611 | 0.774 | 0.027 | 0.856 |
| 39.9 | 3.285 | 1.6733 | 0.772 | 0.007 | 0.861 |
| 49.9 | 3.300 | 1.2767 | 0.769 | 0.084 | 0.775 |

The error amplifier does what it should. Within 2 us S1B falls to near 0 V, so the second stage stops sinking and its load would pull GATE up to VIN. GATE instead stays 0.77 V below VIN, so the pass device keeps its current while its drain voltage grows, and VOUT rises. Once VIN stops, only the load and the divider discharge the 100 pF, at about 10 mV/us.

What holds GATE down is the fast path's sink half. Its sense node XP is tied to VOUT through Cc and to a PMOS diode below VIN through 300 kOhm (1.2 us). On a VIN ramp XP lags VIN by about the ramp rate times that time constant, so the sensing PMOS sees 0.17 V more gate drive (0.86 V against 0.69 V at rest) and the sink half pulls GATE down at its full current. A droop sensed against VIN is the wrong reference for a node that is coupled to VOUT.

This is not fixed. The fix is in the fast path's sink half: sense against ground as the source half does, or make XP follow VIN at high frequency without losing its coupling to VOUT. Either change moves the load step and the margin, so it needs the margin work again. The specification has no row on a VIN ramp while regulating, and none of the rows in CI ramps VIN while READY is high. The same path is a likely reason why GATE does not follow VIN at 100 kHz, which the supply-rejection stretch row misses.

## Fix

The sink half now senses on the source half's node against ground, and a feedforward from VIN into the first stage's mirror lets GATE follow VIN (doc/notes/gate-follows-vin.md). The line-step bench (benches/line_step.sp) steps VIN from 1.8 to 3.3 V and back with 5 us edges from the regulated operating point. VOUT then moves by at most 11.6 mV at 5 mA and 8.4 mV at 0.1 mA over the three corners, with loopcore extracted (`signoff sim signoff/sialdo.toml line_step --corner tt,ss_cold,ff_hot -j 3`, 2026-12-25, commit d2bb403).
