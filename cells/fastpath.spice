.subckt fastpath VIN VSS VOUT GATE NBIAS PBIAS NADAPT EN_H

* ENABLE
XMENP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFFN XN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SENSE NODE
* A rhigh resistor ties the node to a diode replica at the sense devices' density. The
* high-pass corner is near 130 kHz and the node settles within 8 us of EN_H.
XCCN VOUT XN cap_cmim w=51.6u l=51.6u $ 4 pF
XRN XRN XN VSS rhigh w=0.5u l=110u $ 300 kOhm, 1.2 us with Cc
XMBN XRN PBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA
XMDN XRN XRN VSS VSS sg13_hv_nmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ten sense units at 0.1 uA

* SOURCE HALF
XMN1 SRC XN VSS VSS sg13_hv_nmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 40 sense units, 4 uA quiescent, gm/ID near 25
XMSD SRC SRC VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ short, so the mirror pole stays far above the 5 mA crossover
XMSO GATE SRC VIN VIN sg13_hv_pmos w=5u l=0.5u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 20 uA quiescent, class AB with no hard limit

* SINK HALF
* A second sense array on XN takes its current out of a fixed PBIAS copy, and the diode
* gets the rest, so a droop raises the sink current. Both sense arrays see VOUT against
* ground, so a VIN edge gives the fast path no drive.
XMN2 SNK XN VSS VSS sg13_hv_nmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the source half, 4 uA quiescent
XMKS SNK PBIAS VIN VIN sg13_hv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 uA, twice the sense current, the most the diode can take
XMKD SNK SNK VSS VSS sg13_hv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ short, as the source half
XMKO GATE SNK VSS VSS sg13_hv_nmos w=2.5u l=0.5u m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 20 uA quiescent, 40 uA at most
.ends fastpath
