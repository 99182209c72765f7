.subckt trimdac VSS T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S1A S1B NBIAS

* UNIT SINKS
* Each unit is its own instance, so each draws its own mismatch. The LSB is set
* by l alone: l=13u gives about 80 nA from NBIAS (1 uA in w=2u l=2u), and the
* current scales roughly as 1/l. Change l on every unit line together.
XU4_01 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_02 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_03 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_04 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_05 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_06 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_07 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_08 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_09 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_10 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_11 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_12 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_13 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_14 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_15 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU4_16 SINK4 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching

XU3_01 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_02 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_03 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_04 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_05 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_06 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_07 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU3_08 SINK3 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching

XU2_01 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU2_02 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU2_03 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU2_04 SINK2 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching

XU1_01 SINK1 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching
XU1_02 SINK1 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching

XU0_01 SINK0 NBIAS VSS VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for matching

* STEERING
XS4A S1A T4 SINK4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, drops 10 mV at 1.3 uA at ss_cold
XS4B S1B TB4 SINK4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS3A S1A T3 SINK3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, drops 10 mV at 1.3 uA at ss_cold
XS3B S1B TB3 SINK3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS2A S1A T2 SINK2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, drops 10 mV at 1.3 uA at ss_cold
XS2B S1B TB2 SINK2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS1A S1A T1 SINK1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, drops 10 mV at 1.3 uA at ss_cold
XS1B S1B TB1 SINK1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch
XS0A S1A T0 SINK0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one size for every bit, drops 10 mV at 1.3 uA at ss_cold
XS0B S1B TB0 SINK0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the S1A switch

.ends trimdac
