.subckt bias VIN VSS IBIAS EN_H CAL_H GATE NBIAS PBIAS NADAPT

* LOGIC INVERTERS
XMENP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCALP CALB CAL_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCALN CALB CAL_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT DIODE
XMIN IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, 1 uA

* NBIAS FILTER
* The series NMOS are triode resistors (about 3.5 MOhm at tt) and open while EN_H is low.
XMRN1 IBIAS EN_H NF1 VSS sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.8 MOhm at tt
XMRN2 NF1 EN_H NBIAS VSS sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCN VSS NBIAS VSS VSS sg13_hv_nmos w=50u l=50u as=17p ad=17p ps=100.68u pd=100.68u $ 9 pF gate cap, 2.5 kHz corner at tt
XMOFFN NBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PBIAS GENERATOR
XMNP PG1 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA copy
XMENP2 PBR EN_H PG1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ no current while EN_H is low
XMPD PBR PBR VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PBIAS unit, 1 uA

* PBIAS FILTER
* rhigh is used here because a PMOS triode resistor has Vsg equal to the PBIAS diode's
* and is nearly off at ss, -20 C and 1.8 V.
XRP1 PBR PF1 VSS rhigh w=0.5u l=1000u $ 2.7 MOhm typical
XRP2 PF1 PBIAS VSS rhigh w=0.5u l=1000u
XMCP VIN PBIAS VIN VIN sg13_hv_pmos w=50u l=50u as=17p ad=17p ps=100.68u pd=100.68u $ 9.5 pF to VIN, the PBIAS reference
XMOFFP PBIAS EN_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PRECHARGE
* For the first 1.4 to 2.2 us of CAL_H (PRE) a 10 uA copy of each line drives the filter caps,
* because the 1 uA diodes alone need about 7 us to charge them. The copies' drains sit a volt
* or more above their diodes', so they end several mV off at 3.3 V. For the rest of CAL_H
* (FINE) the copies are off and each filter is bypassed to its own unit diode, so the caps
* hold the unit diodes' levels when CAL_H falls.
XMHN1 HP1 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
XMHN2 HP PRE HP1 VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHP1 HP HP VIN VIN sg13_hv_pmos w=4u l=2u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ten PBIAS units
XMHP2 HN1 HP VIN VIN sg13_hv_pmos w=4u l=2u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
XMHP3 HN PREB HN1 VIN sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHN3 HN HN VSS VSS sg13_hv_nmos w=2u l=2u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ten NBIAS units
XMHSN HN PRE NBIAS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The PMOS switches sit in their own n-wells tied to their diode side. With the body on VIN,
* body effect at ss, -20 C and 1.8 V stopped XMHSP about 45 mV above HP.
XMHSP HP PREB PBIAS HP sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMFN IBIAS FINE NBIAS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, for little charge at CAL_H fall
XMFP PBR FINEB PBIAS PBR sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, for little charge at CAL_H fall

* PRECHARGE TIMING
* CAL_H charges DLY through 0.72 MOhm of rppd into 4 pF. rppd keeps PRE between the time the
* copies need at ss_cold and the time that FINE needs before the first STROBE.
* The clear empties DLY as soon as CAL_H falls, so a restart gets its full precharge.
XRD1 CAL_H RD1 VSS rppd w=0.5u l=440u
XRD2 RD1 RD2 VSS rppd w=0.5u l=440u
XRD3 RD2 DLY VSS rppd w=0.5u l=440u
XCD DLY VSS cap_cmim w=52u l=52u
XMDCLR DLY CALB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1P DLYB DLY VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1N DLYB DLY VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2P LATE DLYB VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2N LATE DLYB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PREB = NAND(CAL_H, DLYB)
XMPR1P PREB CAL_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2P PREB DLYB VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1N PREB CAL_H PRM VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2N PRM DLYB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRIP PRE PREB VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRIN PRE PREB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FINEB = NAND(CAL_H, LATE)
XMFI1P FINEB CAL_H VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFI2P FINEB LATE VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFI1N FINEB CAL_H FIM VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFI2N FIM LATE VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFIIP FINE FINEB VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFIIN FINE FINEB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOAD REPLICA
XMREP NADAPT GATE VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1/200 of the pass device
XMNA NADAPT NADAPT VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NADAPT unit carries all of I_pass/200
XMOFFA NADAPT ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
