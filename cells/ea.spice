.subckt ea VIN VSS INP INN S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H

* LOGIC INVERTERS
XMCALP CALB CAL_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCALN CALB CAL_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHLDP HOLDB HOLD_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHLDN HOLDB HOLD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST STAGE
XMT TAIL PBIAS VIN VIN sg13_hv_pmos w=4u l=2u m=30 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 30 PBIAS units, 30 uA, so gm1 and the integral gain rise together
XMP1A S1A INP TAIL VIN sg13_hv_pmos w=50u l=2u as=17p ad=17p ps=100.68u pd=100.68u $ two 100 um2 units a side, gm/ID 13 at 10 uA
XMP1B S1A INP TAIL VIN sg13_hv_pmos w=50u l=2u as=17p ad=17p ps=100.68u pd=100.68u
XMP2A S1B INN TAIL VIN sg13_hv_pmos w=50u l=2u as=17p ad=17p ps=100.68u pd=100.68u
XMP2B S1B INN TAIL VIN sg13_hv_pmos w=50u l=2u as=17p ad=17p ps=100.68u pd=100.68u
XMLA1 S1A S1A VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror load, 7.5 uA a unit
XMLA2 S1A S1A VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLB1 S1B S1A VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLB2 S1B S1A VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SECOND STAGE
XM2 G2D S1B VSS VSS sg13_hv_nmos w=5u l=1u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror W/L at a quarter of the area, so S1B settles within a bit
XM2S GATE HOLDB G2D VSS sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ opens the second stage while HOLD_H, about 25 mV drop at 240 uA
XML2 GATE PBIAS VIN VIN sg13_hv_pmos w=4u l=2u m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 PBIAS units

* ADAPTIVE LOAD
* Six times I_adapt is added to the second stage, so its gm tracks the pass device. More
* lowers the fast path's gain during a load step and deepens the undershoot.
XMAN ADP NADAPT VSS VSS sg13_hv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 I_adapt
XMAD ADP ADP VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMAO GATE ADP VIN VIN sg13_hv_pmos w=10u l=1u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 6 I_adapt, 150 uA at 5 mA

* MILLER CAPACITOR
XCM CMX GATE cap_cmim w=48.4u l=48.4u $ 3.5 pF

* SUPPLY FEEDFORWARD
* Through the mirror, CFF draws the Miller cap's displacement current out of S1B when VIN
* moves, so the second stage lets GATE follow VIN instead of holding it to ground.
XCFF S1A VIN cap_cmim w=48.4u l=48.4u $ equal to Cm, top plate on S1A
* The switch is a transmission gate because S1B reaches 1 V at 5 mA. At ss, -20 C and
* 1.8 V the NMOS alone is then cut off by body effect, and the PMOS sits in its own well
* (tied to CMX) to stay clear of it. Together they stay under 1.5 kOhm from 0.5 to 1.2 V.
XMSW CMX CALB S1B VSS sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ low S1B levels
XMSWP CMX CAL_H S1B CMX sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ high S1B levels
XMSA CMX CAL_H S1A VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the plate at S1A while CAL_H

* GATE HOLD
XMHOLD GATE HOLDB VIN VIN sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ overrides the 40 uA second stage
.ends ea
