# uvlo VREF check level

The VREF check compares VREF with half the Vgs of an NMOS diode (NB, about 0.75 V at tt). The halving was first done by two hv PMOS diodes (w=0.5u l=10u) in series, each with its bulk at its own source. At tt, -20 C and VIN 1.8 V the operating point gave VHALF = 0.594 V for NB = 0.735 V, and at ff, -20 C 0.546 V. In deep subthreshold at -20 C the devices' currents were of the order of their junction leakage, so the split followed the leakage instead of the devices.

The two PMOS are now w=4u l=1u, which raises their subthreshold current by about two decades. Over the 18 block-bench cases the check trips at VREF between 0.33 V (ff, 85 C, VIN 1.8 V) and 0.42 V (ss, 27 C, VIN 3.3 V). The spread follows NB, whose bias current rises with VIN.

The figures are from `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --at vdd=1.8,3.3` runs of 2026-12-25 on the schematic.
