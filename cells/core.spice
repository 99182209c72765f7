.include bias.spice
.include refsel.spice
.include loopcore.spice
.include levelshift.spice
.include uvlo.spice
.include pgood.spice

.subckt core VIN VSS VDDD VREF VFB VOUT GATE IBIAS S1A S1B EN CAL SSDONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VGOOD FAULT PGOOD SLEW

* LEVEL SHIFTERS
XLSEN VIN VSS VDDD EN ENLS_H ENLSB_H levelshift
XLSCAL VIN VSS VDDD CAL CAL_H CALB_H levelshift
XLSSS VIN VSS VDDD SSDONE SSDONE_H SSDONEB_H levelshift
XLST4 VIN VSS VDDD TRIM4 T4 TB4 levelshift
XLST3 VIN VSS VDDD TRIM3 T3 TB3 levelshift
XLST2 VIN VSS VDDD TRIM2 T2 TB2 levelshift
XLST1 VIN VSS VDDD TRIM1 T1 TB1 levelshift
XLST0 VIN VSS VDDD TRIM0 T0 TB0 levelshift

* UNDERVOLTAGE LOCK-OUT
* While VGOOD_H is low the core sees EN low.
XUVLO VIN VSS VDDD VREF VGOOD_H VGOOD FAULT SLEW uvlo
XMENN1 ENB_H ENLS_H ENM_H VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the inverter's NMOS
XMENN2 ENM_H VGOOD_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENP1 ENB_H ENLS_H VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENP2 ENB_H VGOOD_H VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENN3 EN_H ENB_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the level shifter's output stage
XMENP3 EN_H ENB_H VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HOLD = CAL OR NOT EN
XMHN1 HOLDB_H CAL_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHN2 HOLDB_H ENB_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP1 HOLDM_H CAL_H VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the NMOS width
XMHP2 HOLDB_H ENB_H HOLDM_H VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHN3 HOLD_H HOLDB_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP3 HOLD_H HOLDB_H VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* POWER GOOD
XPGOOD VIN VSS VDDD VFB VREF EN_H PGOOD pgood

* ANALOG BLOCKS
XBIAS VIN VSS IBIAS EN_H CAL_H GATE NBIAS PBIAS NADAPT bias
XREF VIN VSS VREF VFB INP INN CAL_H SSDONE_H PBIAS refsel
XLOOP VIN VSS INP INN VOUT GATE S1A S1B NBIAS PBIAS NADAPT CAL_H HOLD_H EN_H
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 loopcore

* WIRE LOADS
XCWGATE GATE VSS cparasitic c=100f $ route from the core edge to the pass array
XCWINP INP VSS cparasitic c=10f
XCWINN INN VSS cparasitic c=10f
.ends
