* flat loopcore with numbered devices, as an extraction writes it
.subckt loopcore VIN VSS INP INN VOUT GATE S1A S1B NBIAS PBIAS NADAPT CAL_H HOLD_H EN_H
X0 xea_g2d xea_holdb GATE VSS sg13_hv_nmos w=5u l=0.5u
X1 S1B INN xea_tail VIN sg13_hv_pmos w=10u
+ l=2u
X2 VIN xfast_xp xfast_snk VIN sg13_hv_pmos w=2u l=2u
X3 xtrim_sink3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u
X4 xea_adp xea_adp VIN VIN sg13_hv_pmos w=10u l=1u
Cw0 CAL_H GATE 2.0e-14
.ends
