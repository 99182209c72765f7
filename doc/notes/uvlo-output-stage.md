# uvlo output stage

The lock-out's two comparators are PMOS pairs with NMOS mirror loads, run from copies of one resistor-set bias. Their outputs are weak, high-impedance nodes, and the first two versions of the stage behind them failed in two ways.

## Inverters on the comparator outputs

The first version drove a plain hv inverter from each comparator output. An OTA output with a PMOS pair only rises to its tail node, which sits one Vsg above the higher input (about 2.4 V for the VIN comparator and 1.8 V for the VREF comparator at VIN 3.3 V). The inverter PMOS was then left with 0.9 to 1.5 V of Vsg and conducted against its NMOS. The block bench measured 3.4 to 6.3 uA from VIN at 3.3 V, against a limit of 3 uA and an expected 1.2 uA.

Each comparator now drives an NMOS common source with a PMOS current load copied from the bias. The static current of a stage is bounded by its load, and the block bench now gives at most 1.6 uA at 3.3 V (ff, 85 C).

## VGOOD_H at low VIN

With the outputs taken so that a high comparator output meant a fault, the block bench showed VGOOD_H following VIN for about 0.5 us while VIN passed 0.6 to 0.9 V on its 0.13 V/us ramp, and VGOOD rose at VIN 0.63 to 0.83 V at 27 C and 85 C. In that range the tail is starved, the comparator outputs float, and the stages behind them decide the state from leakage.

We turned the polarity round so that a starved comparator reads as a fault. The VIN comparator's output is taken on the VREF side, which stays low while the VREF transistor is off, and the common-source loads then pull the fault lines high. GOOD is a NOR of the two fault lines.

The loads were later cut to a quarter unit for the operating point (see uvlo-operating-point.md), which brought the glitch back at 27 C and 85 C. A PMOS with its gate on NB was added in series with the NOR's pull-up. NB follows VIN until VIN passes one NMOS Vgs, so GOOD cannot rise below that. Over the 18 cases of the block bench VGOOD_H now stays under 0.35 V (ff, 85 C) and VGOOD under 10 uV while VIN ramps from 0 to 1.3 V.

At ff_hot this left a pulse. On the 20 us ramp of the vin_ramp bench (0.165 V/us), VGOOD_H briefly followed VIN at about 0.56 V, and VGOOD crossed half of VDDD once at 3.4 us.

The pulse is gone since the fall filter was added (see the note on the uvlo fall filter and VDDD copy). VGOOD_H now follows a 2 pF cap that is charged only through a PMOS switched by GOOD, and a Schmitt stage reads that cap, so a brief and weak rise of GOOD at low VIN no longer reaches the output. Over the 18 cases of the block bench VGOOD_H stays under 0.018 V (ss_cold, 85 C) and VGOOD under 6.2 uV (ff_hot, 85 C) while VIN ramps from 0 to 1.69 V, and the row uvlo_low_vin holds VGOOD under 0.2 V. On the vin_ramp bench at ff_hot VGOOD first crosses half of VDDD at 12.4 us, with VIN at 2.05 V, the release being moved above 1.73 V mostly by the tap filter's lag on the ramp.

The block-bench figures before the fall filter are from `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --at vdd=1.8,3.3` runs of 2026-12-25 on the schematic (18 cases), and the pulse at ff_hot from `signoff sim signoff/sialdo.toml vin_ramp --corner ff_hot` of the same day. The figures with the fall filter are from `signoff sim signoff/sialdo.toml uvlo -j 2` and `signoff sim signoff/sialdo.toml vin_ramp --corner ff_hot --samples 0 -j 2`, also of 2026-12-25.
