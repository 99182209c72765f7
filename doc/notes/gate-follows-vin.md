# GATE follows VIN

A fast VIN rise lifted VOUT by over 600 mV, and above about 2.8 MHz the regulator amplified VIN ripple (doc/notes/line-transient.md). Two paths held GATE to ground while VIN moved:

- The fast path's sink half sensed droop with a PMOS whose source sits on VIN, so its sense node, tied to VOUT by Cc, read every VIN edge as a droop and pulled GATE down.
- The Miller loop holds GATE to the ground-referenced S1B through Cm, so the second stage answered GATE's motion with its full transconductance.

We measured what share of a VIN ripple reaches GATE with VOUT held by a 1 F capacitor (the open-loop share, at ss_cold and 5 mA, schematic). It was 1.03 at DC, 0.34 from 300 kHz to 10 MHz and 0.25 at 20 MHz.

## Design

- **Sink half.** A second array of 40 NMOS sense units (XMN2) sits on the source half's sense node XN and takes its current out of a fixed copy of eight PBIAS units (XMKS, 8 uA). The sink mirror's diode gets the rest, 4 uA at rest, and copies it five times into GATE. A droop lowers XN and raises the sink current, so the sink half keeps its gain. Both halves now see VOUT against ground, and the sink half's own coupling capacitor, sense node and replica are gone. The sink current is bounded near 40 uA. On the old design it peaked at 17.6 uA in the load step at ss_cold.
- **Supply feedforward.** XCFF (3.5 pF, equal to Cm) runs from VIN through 20 kOhm (XRFF) into S1A. Through the mirror it draws Cm's displacement current out of S1B when VIN moves, so S1B stays put and the second stage lets GATE follow VIN.
- **Miller cap and second stage.** Cm went from 4.2 to 3.5 pF, because the new sink half left margin on the undershoot. The second stage's input XM2 went from five 10u/2u units to five 5u/1u units, the same W/L at a quarter of the area, to cut C(S1B) (doc/notes/s1b-settling.md).

With both changes the open-loop share is 1.03 to 1.06 up to 1 MHz, 0.82 at 5 MHz and 0.60 at 10 MHz.

## Results

From `signoff sim signoff/sialdo.toml line_step psrr loopgain noise iq --corner tt,ss_cold,ff_hot -j 3` and `signoff sim signoff/sialdo.toml loadstep --corner ss_cold` on 2026-12-25 at commit d2bb403, loopcore extracted:

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Line step, VOUT's largest excursion at 5 mA, rise / fall (mV) | 9.4 / 11.1 | 9.9 / 11.6 | 8.9 / 10.8 | at most 60 |
| Line step at 0.1 mA, rise / fall (mV) | 6.4 / 8.1 | 6.6 / 8.4 | 6.1 / 7.6 | at most 60 |
| Rejection at 100 kHz, VIN 1.8 V (dB) | 45.3 | 43.7 | 47.2 | at least 20, stretch 30 |
| Lowest rejection to 100 MHz, VIN 1.8 V (dB) | -4.35 | -3.98 | -4.96 | at least 0 |
| Lowest phase margin, 0.1 to 5 mA (deg) | 63.7 | 62.6 | 61.6 | at least 45 |
| Undershoot (mV) | 55.7 | 98.2 | 70.3 | at most 150 |
| Output noise (uVrms) | 56.7 | 53.1 | 62.1 | at most 80 |
| Ground current at 0.1 mA (uA) | 144.3 | 111.7 | 148.8 | at most 150 at tt |

Before the change the same line step at 5 mA moved VOUT by 548 mV at ss_cold (schematic), and rejection at 100 kHz was 29.2 dB.

## Lowest rejection

The rejection still dips 4 to 5 dB below 0 dB near 8 MHz at every corner. There the loop's gain is near one, and the feedforward has lost its phase. S1A, loaded by XCFF, is the mirror's pole near 7 MHz, and XRFF rolls the feedforward off above 2.3 MHz. Our attempts, each on the schematic through plain ngspice with the bench decks and the kit's corner libraries (candidate runs outside the repository's configurations, 2026-12-25), with the lowest rejection at 1.8 V:

| Attempt | Change | Lowest rejection (dB) | Cost |
|---|---|---|---|
| 1 | sink half re-referenced, no feedforward | -2.4 (ss_cold) | phase margin at 0.1 mA down to 67.6 deg at ss_cold |
| 1 | with 4.2 pF from VIN to S1A | -2.3 / -2.9 / -3.8 (ss_cold / tt / ff_hot) | undershoot 113.6 mV at ss_cold |
| 2 | plus 1 or 2 pF from VIN to GATE | -2.5, -2.6 (ss_cold) | margin down 4 to 9 deg |
| 2 | feedforward of 3.5 or 5.5 pF | -2.0, -3.0 (ss_cold) | |
| 3 | sink mirror of eight, or sink diode at 2 uA with a mirror of ten | +0.6 at ss_cold, -1.2 at ff_hot | margin 46.5 deg at ff_hot, 5 mA |
| 3 | source mirror of eight | +0.1 (ss_cold) | 12 uA more ground current |
| check | feedforward injected straight into S1B by an ideal inverting source | +0.05 (ff_hot) | not buildable |

More fast-path gain moves the dip up in frequency and above 0 dB at ss_cold, but it costs the phase margin at ff_hot. The ideal injection shows that a feedforward that keeps its phase to 30 MHz would meet the row, and the mirror is where ours loses it. The row stays on the open list.

## Soft start rang with the feedforward on S1A

The first version tied XCFF straight to S1A. The start-up bench then rang at 3.3 MHz after CAL fell at ss_cold and VOUT peaked 435 mV above 1.2 V (`signoff sim signoff/sialdo.toml startup --corner ss_cold --samples 0`). The load-step bench, whose bias has only 4 us to precharge, did not show it. A copy of that bench with CAL held for 15 us reproduced it on the schematic (380 mV), so the full bias at CAL fall is the condition (doc/notes/pbias-precharge.md).

The RC soft start drags VOUT up, and Cc drags the sense node XN with it by up to 0.75 V. Both sense arrays then conduct hard, so the source half pushes GATE up while the first stage is steered fully into S1B. With 3.5 pF on S1A the mirror answers too slowly in that state. Feeding the injection ideally into S1B, or through 10 to 40 kOhm, left the overshoot at 5 to 25 mV. XRFF is 20 kOhm of rhigh.

## Also met on the way

- A load-step run gave 229.5 mV at ss_cold while the loop core's GDS was rewritten by `python3 layout/loopcore.py` during the run, and 98.2 mV when rerun. We rebuild the layout only between runs.
- layout/loopcore.py leaves one end of a resistor unconnected when the table gives it one segment. LVS caught it, and XRFF is drawn as two segments.
