# Operating point with the lock-out

Once VGOOD_H gated EN_H, the supply-rejection bench at tt and 1.8 V stopped with no operating point. Dynamic and true gmin stepping and source stepping failed, and the transient operating point ended in 'timestep too small' with NaN on every node. The same deck converged by dynamic gmin stepping with VGOOD_H tied to VIN, and also with the lock-out replaced by an ideal smooth function of VIN, so the regulator alone was not the cause.

During gmin stepping the lock-out's nodes carry tens of nA and are held near ground by gmin at first. The fault lines (LOWVIN, LOWREF) are pulled up by their one-unit loads before the comparator outputs have risen far enough to turn their common-source NMOS on, so VGOOD_H fell and rose again as gmin was reduced. The regulator had to jump between off and regulating within one step, which Newton could not follow.

We cut the loads of the two common-source stages to a quarter unit (w=0.5u l=8u against the unit's w=1u l=4u). We tried four combinations of load and NMOS size on the same deck:

| Load | Common-source NMOS | Operating point | VGOOD_H peak below 1.3 V of VIN, ff 27 C |
|---|---|---|---|
| one unit | w=1u l=1u | failed | 0.04 V |
| one unit | w=2u l=1u | failed | 0.05 V |
| one unit | w=4u l=1u | failed | 0.09 V |
| quarter unit | w=1u l=1u | found by dynamic gmin stepping | 0.68 V |

The last row is the chosen one, with the NB-gated pull-up of uvlo-output-stage.md added for the low-VIN glitch. The psrr bench now finds its operating point at all three corners without a transient one, and gives 78.9 dB at DC and 29.0 dB at 100 kHz at tt, 77.6 and 28.6 dB at ss_cold.

The figures are from `signoff sim` runs of the psrr bench of 2026-12-25 on the schematic.
