.subckt limit VIN VSS GATE VOUT S1B NBIAS PBIAS EN_H

* ENABLE
XMENP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFF SENSE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the S1B sink off while EN_H is low

* REPLICA
* The cascode holds the replica's drain near VOUT, so it follows the pass device into
* dropout at 1.8 V. In a short the cascode's gate falls to VSS and the drain sits about
* one Vsg above SENSE, still saturated at 1.8 V.
XMR RD GATE VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1/200 of the pass device
XMC SENSE CASC RD VIN sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ MB's density at 4 mA, so RD stays near VOUT
XMB CASC CASC VOUT VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VOUT less one Vsg
XMBN CASC NBIAS VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, 1 uA

* THRESHOLD
* Below the limit the threshold sink is in triode and holds SENSE near VSS, so the S1B
* sink is off and the replica current is all that flows through it.
XMTH SENSE NBIAS VSS VSS sg13_hv_nmos w=10u l=2u m=15 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 75 NBIAS units, 15 mA of pass current

* S1B SINK
* The excess over the threshold is mirrored with a gain of two out of S1B. In a short the
* sink must take the whole 30 uA tail, so the limit sits about 3 mA above the threshold.
XMDX SENSE SENSE VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, so SENSE stays low and the cascode saturated
XMS S1B SENSE VSS VSS sg13_hv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends limit
