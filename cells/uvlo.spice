.subckt uvlo VIN VSS VDDD VREF VGOOD_H VGOOD FAULT SLEW

* VIN DIVIDER
* 23 equal rhigh units, 7.5 MOhm at tt. The tap sits 8 units up: 0.6 V at VIN 1.725 V.
* Once VGOOD_H is high the top four units are shorted, so the tap rises to 8/19 of VIN
* and VGOOD_H falls at VIN 1.425 V.
XRH1 VIN HYS1 VSS rhigh w=0.5u l=100u
XRH2 HYS1 HYS2 VSS rhigh w=0.5u l=100u
XRH3 HYS2 HYS3 VSS rhigh w=0.5u l=100u
XRH4 HYS3 HYS VSS rhigh w=0.5u l=100u
XRT1 HYS TOP1 VSS rhigh w=0.5u l=100u
XRT2 TOP1 TOP2 VSS rhigh w=0.5u l=100u
XRT3 TOP2 TOP3 VSS rhigh w=0.5u l=100u
XRT4 TOP3 TOP4 VSS rhigh w=0.5u l=100u
XRT5 TOP4 TOP5 VSS rhigh w=0.5u l=100u
XRT6 TOP5 TOP6 VSS rhigh w=0.5u l=100u
XRT7 TOP6 TOP7 VSS rhigh w=0.5u l=100u
XRT8 TOP7 TOP8 VSS rhigh w=0.5u l=100u
XRT9 TOP8 TOP9 VSS rhigh w=0.5u l=100u
XRT10 TOP9 TOP10 VSS rhigh w=0.5u l=100u
XRT11 TOP10 TAP VSS rhigh w=0.5u l=100u
XRB1 TAP BOT1 VSS rhigh w=0.5u l=100u
XRB2 BOT1 BOT2 VSS rhigh w=0.5u l=100u
XRB3 BOT2 BOT3 VSS rhigh w=0.5u l=100u
XRB4 BOT3 BOT4 VSS rhigh w=0.5u l=100u
XRB5 BOT4 BOT5 VSS rhigh w=0.5u l=100u
XRB6 BOT5 BOT6 VSS rhigh w=0.5u l=100u
XRB7 BOT6 BOT7 VSS rhigh w=0.5u l=100u
XRB8 BOT7 VSS VSS rhigh w=0.5u l=100u
XMHYS HYS VGOODB_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tens of kOhm against 1.3 MOhm of shorted units

* TAP FILTER
* The divider's own 1.7 MOhm at the tap sets the time constant with this cap.
XCTAP TAP VSS cap_cmim w=30u l=30u $ 1.3 pF, tau near 2.2 us at tt and above 1 us at ff

* FAST DIVIDER
* FAST is 7 of 15 units up, so a dip below about 1.29 V reaches the VIN comparator within
* the divider's own response instead of the tap filter's microseconds. FASTB1, 6 of 15 units
* up, feeds the dip detector on VDDD.
XRF1 VIN FASTT1 VSS rhigh w=0.5u l=150u
XRF2 FASTT1 FASTT2 VSS rhigh w=0.5u l=150u
XRF3 FASTT2 FASTT3 VSS rhigh w=0.5u l=150u
XRF4 FASTT3 FASTT4 VSS rhigh w=0.5u l=150u
XRF5 FASTT4 FASTT5 VSS rhigh w=0.5u l=150u
XRF6 FASTT5 FASTT6 VSS rhigh w=0.5u l=150u
XRF7 FASTT6 FASTT7 VSS rhigh w=0.5u l=150u
XRF8 FASTT7 FAST VSS rhigh w=0.5u l=150u
XRF9 FAST FASTB1 VSS rhigh w=0.5u l=150u
XRF10 FASTB1 FASTB2 VSS rhigh w=0.5u l=150u
XRF11 FASTB2 FASTB3 VSS rhigh w=0.5u l=150u
XRF12 FASTB3 FASTB4 VSS rhigh w=0.5u l=150u
XRF13 FASTB4 FASTB5 VSS rhigh w=0.5u l=150u
XRF14 FASTB5 FASTB6 VSS rhigh w=0.5u l=150u
XRF15 FASTB6 VSS VSS rhigh w=0.5u l=150u

* FAST DIVIDER COMPENSATION
* Caps in the divider's ratio let FASTB1 follow a VIN edge at once. The top cap is 10% above
* the 2:3 ratio because the upper units' own capacitance to VSS lifts the tap after a fall,
* and any error left then decays only with the caps' 4 us time constant.
XCFTOP VIN FASTB1 cap_cmim w=27.5u l=27.5u $ 1.1 pF across the upper 9 units
XCFBOT FASTB1 VSS cap_cmim w=32u l=32u $ 1.5 pF across the lower 6 units

* BIAS
* A resistor sets the current from VIN, so it rises with VIN (0.1 to 0.5 uA over the corners).
XMPB PB PB VIN VIN sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four units, each copy is one
XRPB1 PB RPB1 VSS rhigh w=0.5u l=1000u
XRPB2 RPB1 RPB2 VSS rhigh w=0.5u l=1000u
XRPB3 RPB2 VSS VSS rhigh w=0.5u l=1000u

* VREF LEVEL
* Half the Vgs of an NMOS diode, about 0.4 V. The PMOS diodes have their bulks at their
* sources and are wide, so that their subthreshold current outweighs the leakage at -20 C
* and they split the voltage evenly.
XMNBP NB PB VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
XMNB NB NB VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ Vgs near 0.8 V at tt
XMHALF1 VHALF VHALF NB NB sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHALF2 VSS VSS VHALF VHALF sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VIN COMPARATOR
* PMOS pair, because the inputs sit at 0.6 V. At VIN 1.4 V the tail still keeps 0.15 V.
XMTAIL1 TAIL1 PB VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
XMTAP MIR1 TAP TAIL1 VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for a low Vsg
XMFAST MIR1 FAST TAIL1 VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ off by over 0.2 V above 1.8 V
XMREF1 HIGHVIN VREF TAIL1 VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as its partner
XMMIR1 MIR1 MIR1 VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIR2 HIGHVIN MIR1 VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF COMPARATOR
XMTAIL2 TAIL2 PB VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
XMREF2 MIR2 VREF TAIL2 VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHALF HIGHREF VHALF TAIL2 VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIR3 MIR2 MIR2 VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIR4 HIGHREF MIR2 VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GAIN STAGES
* The comparator outputs swing only to the tail, so each drives a common source with a
* current load rather than an inverter, which would conduct at VIN 3.3 V. Below about
* 1 V of VIN the comparators are starved and the loads win, which reads as a fault.
* The loads are only a quarter unit, because with a full unit the operating point search
* of the whole regulator toggles VGOOD_H on the way and fails.
XMCS1 LOWVIN HIGHVIN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCSL1 LOWVIN PB VIN VIN sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit
XMCS2 LOWREF HIGHREF VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCSL2 LOWREF PB VIN VIN sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit

* NOR
* The PMOS on NB keeps GOOD low while VIN is under about one Vgs and the loads are too
* weak to flag the starved comparators.
XMNOR1N GOOD LOWVIN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOR2N GOOD LOWREF VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOR0P NORM0 NB VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ off until VIN clears the NB diode
XMNOR1P NORM LOWVIN NORM0 VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series stack, four times the NMOS
XMNOR2P GOOD LOWREF NORM VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FALL FILTER
* GOOD low lets DELAY decay from VIN through 1.2 MOhm of rppd until the Schmitt stage reads
* it low. rppd is used rather than a bias current, which would add the bias's own spread at
* VIN 1.2 V to rhigh's, and rppd has under a tenth of rhigh's temperature coefficient.
XMTRIPN TRIP GOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTRIPP TRIP GOOD VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCHARGE DELAY TRIP VIN VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges in about 0.2 us; a stronger one stalls the time step at the release
XRD1 DELAY DRAIN1 VSS rppd w=0.5u l=550u
XRD2 DRAIN1 DRAIN2 VSS rppd w=0.5u l=550u
XRD3 DRAIN2 DRAIN3 VSS rppd w=0.5u l=550u
XRD4 DRAIN3 DRAIN VSS rppd w=0.5u l=550u
XMDRAIN DRAIN TRIP VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ at the ground end, so it keeps its full Vgs at 1.2 V
XCDELAY DELAY VSS cap_cmim w=37u l=37u $ 2 pF

* DELAY READ
* A stacked inverter without the Schmitt feedback pair: that pair's loop left the operating point
* of the start-up deck failing in about one mismatch sample in ten, and three inverters follow.
XMSN1 LATE DELAY SN VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN2 SN DELAY VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP1 LATE DELAY SP VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong, so the falling level stays near half VIN at 1.2 V
XMSP2 SP DELAY VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT BUFFERS
XMINV1N HELD LATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMINV1P HELD LATE VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINV2N VGOODB_H HELD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMINV2P VGOODB_H HELD VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINV3N VGOOD_H VGOODB_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the enable gate in core
XMINV3P VGOOD_H VGOODB_H VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCWHYS HYS VSS cparasitic c=5f
XCWHYS1 HYS1 VSS cparasitic c=2f
XCWHYS2 HYS2 VSS cparasitic c=2f
XCWHYS3 HYS3 VSS cparasitic c=2f
XCWLOWVIN LOWVIN VSS cparasitic c=2f
XCWLOWREF LOWREF VSS cparasitic c=2f
XCWGOOD GOOD VSS cparasitic c=2f
XCWTRIP TRIP VSS cparasitic c=2f
XCWSN SN VSS cparasitic c=2f
XCWSP SP VSS cparasitic c=2f
XCWLATE LATE VSS cparasitic c=2f
XCWHELD HELD VSS cparasitic c=2f
XCWGOODB VGOODB_H VSS cparasitic c=5f
XCWGOODL VGOOD_L VSS cparasitic c=20f $ route to the VDDD side

* VDDD COPY
* An inverter on VDDD whose hv gates take VGOOD_H directly. VGOOD_H is high only above the
* trip level, which is above the highest VDDD, so the PMOS is then off. With VIN absent
* VGOOD_H is low and VGOOD stays low.
XMDOWN VGOOD_L VGOOD_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPULL VGOOD_L VGOOD_H VDDD VDDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOUTN VGOOD VGOOD_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOUTP VGOOD VGOOD_L VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FAULT STRETCH
* TRIP is copied to VDDD as the VGOOD copy is, and a fault on it or on FDET charges STRETCH
* at once. It then decays through rppd, whose spread and temperature coefficient are far below
* rhigh's, so FAULT stays high about 0.7 RC (near 0.3 us) after both return, at least two clocks.
XMFDOWN FGOOD TRIP VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFPULL FGOOD TRIP VDDD VDDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off while TRIP is at VIN, above VDDD
XMFSET STRETCH FGOOD VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charges 1 pF in a few ns against the resistor
XRS1 STRETCH RS1 VSS rppd w=0.5u l=440u
XRS2 RS1 VSS VSS rppd w=0.5u l=440u $ about 0.48 MOhm in all
XCSTRETCH STRETCH VSS cap_cmim w=26u l=26u $ 1 pF
XMFB1N FAULTB STRETCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFB1P FAULTB STRETCH VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFB2N FAULT FAULTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFB2P FAULT FAULTB VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFSETD STRETCH FDET VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the dip detector's own set, as XMFSET
XCWFGOOD FGOOD VSS cparasitic c=5f
XCWFAULTB FAULTB VSS cparasitic c=2f

* DIP DETECTOR
* FASTB1 (6/15 of VIN) against VREF on VDDD, which a VIN dip does not starve, so FAULT rises
* below about VIN 1.5 V within the tap's compensated edge. The tap reaches 1.32 V at VIN 3.3 V,
* within the lv gate rating. FDET is low on a fault and sets STRETCH beside FGOOD.
XRFBIAS VDDD NFBIAS VSS rhigh w=0.5u l=1000u $ about 3.3 MOhm, near 0.3 uA at tt
XMFBIAS NFBIAS NFBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFTAIL FTAIL NFBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one copy, so the detector draws twice the bias
XMFTAP FMIR FASTB1 FTAIL VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, leaves the tail headroom at 0.6 V
XMFREF FDET VREF FTAIL VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFMIR FMIR FMIR VDDD VDDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching, FDET has gain to spare
XMFOUT FDET FMIR VDDD VDDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWFDET FDET VSS cparasitic c=2f

* SLEW DETECTOR
* SLEW is high while VIN rises faster than 10 to 17.5 mV/us over the corners, so that the
* sequencer can hold the offset search until a VIN ramp has ended. CSLEW's current C dVIN/dt
* lifts SLS through RSL above the reference diode's level SLB, and the sense device, half the
* reference's size, then outruns a pull-up equal to the reference current. The threshold is
* the offset nVt ln 2 (about 25 mV) over RSL CSLEW (about 2.5 us), and rppd keeps the latter
* near constant over temperature. The clamps hold SLS within a diode of SLB, so SLEW falls
* within 4.4 to 10.5 us of the end of a rise or a step.
XMSLB SLP NFBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one copy of the dip detector's bias
XMSLPD SLP SLP VDDD VDDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSLPB SLB SLP VDDD VDDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reference current
XMSLPU SLX SLP VDDD VDDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, equal to the reference
XMSLD SLB SLB VSS VSS sg13_hv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, weak inversion
XRSL SLB SLS VSS rppd w=0.5u l=1800u $ about 1 MOhm, a tenth of rhigh's temperature coefficient
XCSLEW VIN SLS cap_cmim w=41u l=41u $ 2.5 pF
XMSLM SLX SLS VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, half the reference current at SLB's level
XMSLC SLS SLS SLB VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper clamp, a low-threshold diode
XMSLR SLB SLB SLS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lower clamp on a VIN fall, keeps the lv clamp's gate within its rating
XMSLIN SLEW SLX VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSLIP SLEW SLX VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWSLX SLX VSS cparasitic c=2f
XCWSLEW SLEW VSS cparasitic c=10f $ route to the sequencer

.ends uvlo
