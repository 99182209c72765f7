.subckt trimdac VIN VSS T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S1A S1B NBIAS CAL_H

* CAL INVERTER
XMCALP CALB CAL_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCALN CALB CAL_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UNIT SINKS
* Each unit is its own instance, so each draws its own mismatch. The LSB is set
* by l alone and the current scales roughly as 1/l. Moving one unit from S1A to S1B
* shifts the balance by 2 I/gm1, and gm1 is near 190 uS at tt, so l=27u (about 38 nA)
* gives 0.4 mV at the input. Change l on every unit line together.
XU4_01 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_02 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_03 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_04 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_05 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_06 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_07 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_08 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_09 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_10 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_11 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_12 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_13 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_14 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_15 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU4_16 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

XU3_01 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_02 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_03 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_04 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_05 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_06 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_07 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU3_08 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

XU2_01 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU2_02 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU2_03 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU2_04 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

XU1_01 SINK1 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XU1_02 SINK1 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

XU0_01 SINK0 NBIAS VSS VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* FRACTIONAL UNIT
* Sits on S1B while CAL_H is high and moves to S1A when it falls, so the code seen in
* regulation is the searched one plus a fraction. Its l sets that fraction.
XUF SINKF NBIAS VSS VSS sg13_hv_nmos w=1u l=78u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.35 of a unit, centres the residual at tt

* STEERING
XS4A S1A T4 SINK4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, the MSB carries 0.5 uA
XS4B S1B TB4 SINK4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS3A S1A T3 SINK3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, the MSB carries 0.5 uA
XS3B S1B TB3 SINK3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS2A S1A T2 SINK2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, the MSB carries 0.5 uA
XS2B S1B TB2 SINK2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS1A S1A T1 SINK1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, the MSB carries 0.5 uA
XS1B S1B TB1 SINK1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS0A S1A T0 SINK0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, the MSB carries 0.5 uA
XS0B S1B TB0 SINK0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XSFA S1A CALB SINKF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ after the search
XSFB S1B CAL_H SINKF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ during the search

.ends trimdac
