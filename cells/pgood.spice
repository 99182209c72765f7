.subckt pgood VIN VSS VDDD VFB VREF EN_H PGOOD

* ENABLE
XMENP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter
XMENN ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter

* BIAS
* A resistor from VIN sets the current (about 0.33 uA at tt, 0.15 to 0.65 uA over the corners).
* The comparator's threshold comes from a size ratio in weak inversion, so it does not follow it.
XMPB PB PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four units
XRB1 PB RB1 VSS rhigh w=0.5u l=800u $ 2.2 MOhm typical
XRB2 RB1 RBEN VSS rhigh w=0.5u l=800u
XMRBEN RBEN EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBOFF PB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds every copy off while EN_H is low

* COMPARATOR
* VFB meets VREF on one unit against four, so the pair balances with VFB about nVt ln 4
* (50 to 60 mV) below VREF. VFB and VREF see gates only.
XMTAIL TAIL PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units
XMFB LOWFB VFB TAIL VIN sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, weak inversion
XMREF MIR VREF TAIL VIN sg13_hv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four fingers, one device so that a mismatch run draws it by its area
XMMIRD MIR MIR VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIRO LOWFB MIR VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GAIN STAGE
* LOWFB swings only up to the tail, so it drives a common source with a current load.
XMCS FBOK LOWFB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCSL FBOK PB VIN VIN sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of the diode
XMFBOFF FBOK ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reads as a fault while EN_H is low

* FILTER
* DEL follows the comparator through 0.72 MOhm of rppd and 2 pF, and the read stage
* switches near half VIN, so the delay is near 0.7 RC (1 us) either way at any VIN.
* rppd is used for its low temperature coefficient.
XMI1N NFBOK FBOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P NFBOK FBOK VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N DRV NFBOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P DRV NFBOK VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRF1 DRV RF1 VSS rppd w=0.5u l=440u
XRF2 RF1 RF2 VSS rppd w=0.5u l=440u
XRF3 RF2 DEL VSS rppd w=0.5u l=440u
XCF DEL VSS cap_cmim w=37u l=37u $ 2 pF
XMDELOFF DEL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the filter while EN_H is low

* DELAY READ
* A stacked inverter, so the slow edge on DEL draws little through it.
XMSN1 LATE DEL SN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN2 SN DEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP1 LATE DEL SP VIN sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMSP2 SP DEL VIN VIN sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGN GOOD_H LATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGP GOOD_H LATE VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VDDD OUTPUT
* The hv inverter on VDDD takes GOOD_H at its gates. GOOD_H is high only at VIN, above the
* highest VDDD, so its PMOS is then off.
XMDOWN PGOOD_L GOOD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPULL PGOOD_L GOOD_H VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOUTN PGOOD PGOOD_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOUTP PGOOD PGOOD_L VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pgood
