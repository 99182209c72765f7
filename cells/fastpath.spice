.subckt fastpath VIN VSS VOUT GATE NBIAS PBIAS NADAPT EN_H

* ENABLE
XMENP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFFN XN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFFP XP EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SENSE NODES
* Each half has its own coupling capacitor, so each sense node sits at its own device's
* gate level. A rhigh resistor ties the node to a diode replica at the output devices'
* density. The high-pass corner is near 130 kHz and the node settles within 8 us of EN_H.
XCCN VOUT XN cap_cmim w=51.6u l=51.6u $ 4 pF
XRN XRN XN VSS rhigh w=0.5u l=110u $ 300 kOhm, 1.2 us with Cc
XMBN XRN PBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA
XMDN XRN XRN VSS VSS sg13_hv_nmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ten sense units at 0.1 uA

XCCP VOUT XP cap_cmim w=51.6u l=51.6u $ 4 pF
XRP XRP XP VSS rhigh w=0.5u l=110u
XMBP XRP NBIAS VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
XMDP XRP XRP VIN VIN sg13_hv_pmos w=2u l=2u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ten sense units at 0.1 uA

* SOURCE HALF
XMN1 SRC XN VSS VSS sg13_hv_nmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 40 sense units, 4 uA quiescent, gm/ID near 25
XMSD SRC SRC VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ short, so the mirror pole stays far above the 5 mA crossover
XMSO GATE SRC VIN VIN sg13_hv_pmos w=5u l=0.5u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 20 uA quiescent, class AB with no hard limit

* SINK HALF
XMP1 SNK XP VIN VIN sg13_hv_pmos w=2u l=2u m=40 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40 sense units, 4 uA quiescent, gm/ID near 25
XMKD SNK SNK VSS VSS sg13_hv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ short, as the source half
XMKO GATE SNK VSS VSS sg13_hv_nmos w=2.5u l=0.5u m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 20 uA quiescent, class AB with no hard limit
.ends fastpath
