.subckt refsel VIN VSS VREF VFB INP INN CAL_H SSDONE_H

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
* shorted to the empty CSOFT. At SSDONE the order reverses and INP never floats.
XINPREF INP HOLDREF VREF VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XINNFB
XINPSOFT INP RAMPLATE SOFT VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XINPREF, so its turn-off charge offsets that turn-on at SSDONE

* SOFT START
* The ramp is the RC charge of CSOFT from VREF. The switch at VREF opens
* outside the ramp so that the discharge during CAL draws nothing from VREF.
XRAMP RTOP RAMP VREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small beside the resistor
XR1 RTOP R12 VSS rppd w=0.5u l=32u $ four segments, 66 kOhm in all, tau 0.43 us with 10 kOhm at VREF
XR2 R12 R23 VSS rppd w=0.5u l=32u $ four equal segments
XR3 R23 R34 VSS rppd w=0.5u l=32u $ four equal segments
XR4 R34 SOFT VSS rppd w=0.5u l=32u $ four equal segments
XCSOFT SOFT VSS cap_cmim w=58u l=58u $ 5 pF, 17 times the INP load, so the jump at CAL fall stays near 60 mV
XDISCHARGE SOFT CAL_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties 5 pF well within CAL

.ends refsel
