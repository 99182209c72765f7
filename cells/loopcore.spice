.include ea.spice
.include fastpath.spice
.include trimdac.spice
.include limit.spice

.subckt loopcore VIN VSS INP INN VOUT GATE S1A S1B NBIAS PBIAS NADAPT CAL_H HOLD_H EN_H
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
XEA VIN VSS INP INN S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFAST VIN VSS VOUT GATE NBIAS PBIAS NADAPT EN_H fastpath
XTRIM VIN VSS T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S1A S1B NBIAS CAL_H trimdac
XLIM VIN VSS GATE VOUT S1B NBIAS PBIAS EN_H limit
.ends loopcore
