# The lock-out's FAULT line

FAULT tells the sequencer on VDDD that VIN or VREF is out of range, before the fall filter, so that a dip during the search restarts it. It is low while VIN and VREF are valid. Two sources set it: the lock-out's comparators and a dip detector on VDDD.

## Design

TRIP, the inverse of the comparators' fault line GOOD, is copied to VDDD by an inverter whose hv gates sit on TRIP, as the VGOOD copy sits on VGOOD_H. TRIP is at VIN when high, above the highest VDDD, so the PMOS is then off. A fault turns on an lv PMOS that charges STRETCH (1 pF of cap_cmim) within a few ns, against about 0.48 MOhm of rppd to ground. Once the fault is gone, STRETCH decays through the rppd and two lv inverters give FAULT, so FAULT stays high about 0.7 RC after it. rppd was chosen for its small spread and temperature coefficient, and it is 2 x 440 um long because 2 x 420 um gave only 239 to 243 ns at ff_hot.

The comparators run from VIN and starve at 1.2 V, so they take 1.7 to 7.1 us to lower GOOD there (doc/notes/uvlo-fall-filter.md) and never flag a 0.5 us dip. The dip detector runs from VDDD, which a dip of VIN does not starve. It compares FASTB1, the fast divider's tap 6 of 15 units up, with VREF:

- An lv NMOS pair (w=4u l=1u, weak inversion) with a PMOS mirror load gives FDET, high while FASTB1 is above VREF.
- Its tail is one copy of a bias diode fed from VDDD through 3.3 MOhm of rhigh, so the detector draws twice the bias current.
- A second lv PMOS (XMFSETD, as XMFSET) charges STRETCH while FDET is low, so both sources share the stretch.

VREF only sees a gate. FASTB1 reaches 1.32 V at VIN 3.3 V, which is within the lv gate rating. The detector draws nothing from VIN and adds four nodes (NFBIAS, FTAIL, FMIR and FDET), none of them on VGOOD_H's path. FDET is hinted high in benches/regulated_hints.spice.

Left alone, the fast divider's own RC kept FASTB1 below VREF for only 18 ns on the short dip at ss_cold, -20 C, 3.3 V (a scratch copy of the block bench reading the node, on the cell before the caps). Two MIM caps therefore bridge its sections, 1.1 pF from VIN to FASTB1 and 1.5 pF from FASTB1 to VSS. The ratio is 10% above the divider's 2:3, because after a fall the upper units' own capacitance to VSS discharges into the tap and lifts it. Any error left after that decays only with the caps' time constant of about 4 us, so the ratio has to be right rather than merely close. The same caps speed up FAST, the VIN comparator's fast input, one unit above FASTB1.

The detector trips at VIN 1.46 to 1.49 V on a slow ramp (FDET at half VDDD), and FAULT rises at 1.49 to 1.50 V, since the set PMOS already conducts before FDET reaches half VDDD. That is between the lock-out's falling edge (1.42 to 1.44 V) and 1.8 V, with 0.3 V in hand at 1.8 V.

## Results

From `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot --samples 0 -j 2` on the schematic at commit 66eb41d, all 18 cases. Each range is over the six temperature and VIN cases of its corner.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| fault_dip_short | 1 | 1 | 1 | 1 |
| fault_width_ns, short dip (ns) | 801 to 874 | 846 to 916 | 758 to 829 | at least 200 |
| fault_false_trip | 0 | 0 | 0 | 0 |
| fault_stretch_ns, after GOOD returns at the end of the step to 1.2 V (ns) | 309 to 314 | 382 to 386 | 250 to 255 |  |
| ivddd_ua (uA) | 0.49 to 0.67 | 0.33 to 0.45 | 0.77 to 1.04 |  |
| fall_filter_us (us) | 3.72 to 6.09 | 4.75 to 8.64 | 2.82 to 4.36 |  |

Every other uvlo row keeps its status: the VIN current is unchanged at 2.30 uA at most (ff_hot, 85 C, 3.3 V), dip_short_trip is 0 everywhere and filter_own_us is 1.28 to 2.29 us. The faster FAST shortens the comparators' delay on the step to 1.2 V (fall_filter_us was 3.97 to 6.64, 5.18 to 9.84 and 2.98 to 4.64 us), so uvlo_dip_long is now missed only at ss_cold, 3.3 V, -20 C and 27 C, against three cases before. The row stays pending.

`signoff sim signoff/sialdo.toml iq --corner tt --samples 0 -j 1` at commit 23edad7 gave a ground current of 147.46 uA against 150 uA, as before, with 0.58 uA from VDDD for the whole chip. `signoff sim signoff/sialdo.toml vin_ramp --corner tt,ss_cold --samples 0 -j 2` at commit 23edad7 met its three rows:

| Figure | tt | ss_cold | Row |
|---|---|---|---|
| peak_mv (mV) | 8.70 | 2.47 | at most 100 |
| vout_err_mv (mV) | 0.29 | 0.35 to 0.37 | at most 6 |
| ready_early | 0 | 0 | 0 |

`signoff sim signoff/sialdo.toml psrr --corner tt,ss_cold,ff_hot --samples 0 -j 2` at commit 3ed0f3d still finds the regulator's operating point with the new hint, VOUT within 2.43 mV of 1.2 V, and psrr_lowest stays where it was (-3.57 to -4.94 dB, pending).

The start-up deck, the other benches of the regulator, the ff_hot corner of vin_ramp and the mismatch samples were not run.

The choice of 1.1 pF comes from ngspice runs outside signoff of the fast divider and its two caps alone, at tt, ss and ff passives with the corners' temperatures. The trip levels come from an ngspice run outside signoff of the cell at commit 66eb41d on a 1 mV/us VIN ramp from 1.8 to 1.3 V with VREF at 0.6 V, at the three corners and temperatures with their VDDD.

## Caps in the exact 2:3 ratio

With 1.0 and 1.5 pF the tap fell to only 0.508 V on the step from 3.3 to 1.2 V, then rose to 0.521 V as the upper units discharged into it, and FAST sat near 0.59 V for microseconds instead of 0.56 V. FAULT met its rows, but the VIN comparator, 10 mV below VREF instead of 40 mV, lowered GOOD later, and uvlo_dip_long was missed in five cases (tt, -20 C, 3.3 V and four at ss_cold). The row count is from the same uvlo command on the working tree before commit 66eb41d, and the node readings from an ngspice run outside signoff of that bench's case at tt, -20 C, 3.3 V.

## Time step

The bench still depends on the order of the netlist. The same devices with the detector placed before the stretch stage stopped two ff_hot cases with 'timestep too small' at node VREF (-20 C, 3.3 V at 857.0 us on VGOOD_H's release in the ramp to 3.3 V, and 85 C, 1.8 V at 1268.4 us on the release after the step to 1.2 V). The committed order runs all 18 cases. Both failures sit at an edge of VGOOD_H, like those of the long-dip attempts in doc/notes/uvlo-fall-filter.md.
