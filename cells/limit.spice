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

* S1B CLAMP
* After a release the fast path's coupled node sits far above its rest, its source half
* saturates and stops damping the loop. If the second stage may outpull it, S1B winds up
* to 1.5 V and the loop rings between 0.6 and 1.8 V at ss_cold. The clamp follows the
* second stage's threshold and holds S1B above its level in a short at every corner, but
* low enough that the fast path wins and VOUT returns from below. At ss_cold l=10u on
* MRN already lets the ring through and l=5u stretches the recovery to 10 us.
XMRP CRP PBIAS VIN VIN sg13_hv_pmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two PBIAS units, for MRN and the level shift
XMRSW CREF ARMB CRP VIN sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the reference draws only while armed
XMRN CREF CREF VSS VSS sg13_hv_nmos w=0.5u l=7u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so CREF sits well above the second stage's threshold
XMPD CSH CSH CREF VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ level shift, a tenth of the clamp device
XMPS CSH ARM CSN VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN CSN NBIAS VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, 1 uA while armed
XMCL VSS CSH S1B VIN sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA with S1B at CREF
XMPU CSH ARM VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp off unless armed

* CLAMP ARMING
* The clamp would also hold S1B during the soft start, where the fast path pushes GATE up
* on the ramp, and its leakage near S1B's 5 mA level costs supply rejection. It is therefore
* armed only once the limit has acted, and ARM then holds it for about 20 us. ARMN is
* held high while EN_H is low, because left floating it armed the clamp at every enable.
XMAN ARMN SENSE VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ on once SENSE rises
XMAP ARMN PBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PBIAS unit, drawn only while the limit acts
XMAH ARMN EN_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ARMN high from the outset, before PBIAS is up
XMAC ARM ARMN VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCA VSS ARM VSS VSS sg13_hv_nmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 0.9 pF hold, inverted while armed
XMAD ARM NBIAS VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 50 nA
XMAE ARM ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ disarmed while EN_H is low
XMIBP ARMB ARM VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBN ARMB ARM VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends limit
