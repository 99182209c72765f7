.subckt refsel VIN VSS VREF VFB INP INN CAL_H SSDONE_H PBIAS

* CONTROL
XCALP CALB CAL_H VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter
XCALN CALB CAL_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter
XNORP1 NORMID CAL_H VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the inverter for the series pair
XNORP2 RAMP SSDONE_H NORMID VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the inverter for the series pair
XNORN1 RAMP CAL_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small NOR
XNORN2 RAMP SSDONE_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small NOR
XHOLDP HOLDREF RAMP VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter
XHOLDN HOLDREF RAMP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter
XLATEP RAMPLATE HOLDREF VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter
XLATEN RAMPLATE HOLDREF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter

* INN
XINNREF INN CAL_H VREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ open in regulation, small for little charge
XINNFB INN CALB VFB VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in the loop, 1.5 kOhm at ss_cold for low thermal noise

* INP
* XINPSOFT closes only after XINPREF has opened at CAL fall, so VREF is never
* shorted to CSOFT. At SSDONE the order reverses and INP never floats.
XINPREF INP HOLDREF VREF VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XINNFB
XINPSOFT INP RAMPLATE SOFT VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XINPREF, so its turn-off charge offsets that turn-on at SSDONE

* SOFT START
* SOFT is the output of a follower OTA whose tail is one PBIAS unit, switched on only
* while INP is taken from SOFT. From VSS it slews at 1 uA into CSOFT, and it ends on
* the lower of VREF and VFB plus about 100 mV, because the two reference-side PMOS are in
* parallel. VREF and VFB see gates only.
XTAIL TAILSW PBIAS VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PBIAS unit, 1 uA sets the slope
XTAILON TAIL HOLDREF TAILSW VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off in CAL and after SSDONE
XTAILOFF TAIL HOLDREF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the pair off, so TAIL does not drift under the VREF gates
XPREF MIR VREF TAIL VIN sg13_hv_pmos w=64u l=1u ng=16 as=21.76p ad=21.76p ps=128.68u pd=128.68u $ 16 fingers, weak inversion at 60 nA each
XPFB MIR VFB TAIL VIN sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one finger, so SOFT is held near VFB plus nVt ln 17
XPSOFT SOFT SOFT TAIL VIN sg13_hv_pmos w=68u l=1u ng=17 as=23.12p ad=23.12p ps=136.68u pd=136.68u $ XPREF and XPFB together, no offset once VFB meets VREF
XMIRD MIR MIR VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIRO SOFT MIR VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks the whole tail near 0.1 V when the clamp pulls SOFT down
XCSOFT SOFT VSS cap_cmim w=40u l=40u $ 2.6 pF, with the gates on SOFT 0.3 V/us at INP from 1 uA
XDISCHARGE SOFT CAL_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties CSOFT well within CAL

.ends refsel
