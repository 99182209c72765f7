# The lock-out's FAULT line

FAULT tells the sequencer on VDDD that the lock-out's comparators see a fault, before the fall filter, so that a dip during the search restarts it. It is low while VIN and VREF are valid.

## Design

TRIP, the inverse of the comparators' fault line GOOD, is copied to VDDD by an inverter whose hv gates sit on TRIP, as the VGOOD copy sits on VGOOD_H. TRIP is at VIN when high, above the highest VDDD, so the PMOS is then off. A fault turns on an lv PMOS that charges STRETCH (1 pF of cap_cmim) within a few ns, against about 0.48 MOhm of rppd to ground. Once GOOD returns, STRETCH decays through the rppd and two lv inverters give FAULT, so FAULT stays high about 0.7 RC after GOOD. rppd was chosen for its small spread and temperature coefficient. The stage adds ten devices and draws nothing from VIN. From VDDD it draws VDDD/R only while a fault lasts.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| FAULT high after GOOD returns, end of the 15 us step to 1.2 V (ns) | 309 to 314 | 382 to 386 | 250 to 255 |

These are from `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot --samples 0 -j 1`, each range over the six temperature and VIN cases of its corner. With 2 x 420 um of rppd the ff_hot figures were 239 to 243 ns, so the resistor was lengthened to 2 x 440 um.

## Dip to 1.2 V not flagged

The block bench's rows on the 0.5 us dip to 1.2 V (uvlo_fault_dip, FAULT above half VDDD, and uvlo_fault_width, at least 200 ns of it) are missed in all 18 cases, because GOOD does not fall during that dip at all. The rows of steady VIN and of the 1.8 to 3.3 V steps (uvlo_fault_quiet) are met, and every earlier uvlo row stayed met, with the VIN current unchanged (2.30 uA at most, ff_hot, 85 C, 3.3 V).

A scratch copy of the block bench (under /tmp, the same cell, `signoff sim` with an added bench, 18 cases) read the nodes through the short dip:

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest GOOD (V) | 1.1995 to 1.1997 | 1.1993 to 1.2000 | 1.1996 to 1.1997 |
| lowest FASTB1, the fast divider's 6/15 tap (V) | 0.487 to 0.543 | 0.496 to 0.593 | 0.481 to 0.503 |
| time FASTB1 spends below VREF (ns) | 174 to 620 | 18 to 592 | 274 to 619 |

GOOD only follows VIN down to 1.2 V. The comparators take 1.7 to 7.1 us at VIN 1.2 V to lower it (doc/notes/uvlo-fall-filter.md), since they run from VIN and starve at 1.2 V, and their bias is held off by its own resistor's capacitance for about a microsecond. A VIN-powered comparator cannot flag a 0.5 us dip to 1.2 V.

A detector on VDDD, which a dip of VIN does not starve, could. Compared with VREF, the fast divider's 6/15 tap trips near VIN 1.5 V and has 120 mV in hand at 1.8 V. But its own RC leaves it below VREF for only 18 ns at ss_cold, -20 C, 3.3 V, so the tap would also need capacitors in the divider's ratio that outweigh rhigh's own capacitance. An earlier pair of MIM caps across this divider gave a slow tail as its inner nodes discharged into the tap (doc/notes/uvlo-fall-filter.md), which larger caps would shrink. We did not build it in this change, and the two rows stand in signoff/pending.
