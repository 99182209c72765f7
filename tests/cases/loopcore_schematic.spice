* loopcore as the schematic writes it, one instance a block
.subckt loopcore VIN VSS INP INN VOUT GATE S1A S1B NBIAS PBIAS NADAPT CAL_H HOLD_H EN_H
XEA VIN VSS INP INN S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFAST VIN VSS VOUT GATE NBIAS PBIAS NADAPT EN_H fastpath
.ends loopcore
