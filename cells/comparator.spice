.include levelshift.spice

.subckt comparator VIN VSS VDDD INP INN STROBE OUT

* STROBE UP-SHIFT
XSHIFT VIN VSS VDDD STROBE STROBE_H STROBE_HB levelshift

* STRONGARM
* PMOS inputs, because the common mode of 0.6 to 1.0 V leaves an hv NMOS pair
* without overdrive at ss, -20 C. The latch rises from VSS while STROBE is high.
XMTAIL TAIL STROBE_HB VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ under 50 mV drop at VIN 1.8 V
XMINP DRAIN_P INP TAIL VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion at VIN 1.8 V and 1.0 V input, so wide
XMINN DRAIN_N INN TAIL VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as its partner
XMCROSSP LATCH_P LATCH_N DRAIN_P VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCROSSN LATCH_N LATCH_P DRAIN_N VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMREGENP LATCH_P LATCH_N VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREGENN LATCH_N LATCH_P VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWDP DRAIN_P VSS cparasitic c=2f
XCWDN DRAIN_N VSS cparasitic c=2f
XCWLP LATCH_P VSS cparasitic c=2f
XCWLN LATCH_N VSS cparasitic c=2f

* reset to VSS
XMRSTDP DRAIN_P STROBE_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRSTDN DRAIN_N STROBE_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRSTLP LATCH_P STROBE_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRSTLN LATCH_N STROBE_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH BUFFERS
* Buffer both latch nodes before the down-shift. A down-shift gate placed directly on
* the latch loads it by an amount that depends on the held decision, and at tt that
* outweighed 2 mV at the input.
XMBUFP1N LATCH_P_B LATCH_P VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUFP1P LATCH_P_B LATCH_P VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUFN1N LATCH_N_B LATCH_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUFN1P LATCH_N_B LATCH_N VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUFP2N SET_LOW LATCH_P_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUFP2P SET_LOW LATCH_P_B VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUFN2N SET_HIGH LATCH_N_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUFN2P SET_HIGH LATCH_N_B VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DOWN-SHIFT AND SR LATCH ON VDDD
XMDOWNH STATE_B SET_HIGH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv gate for the VIN-level drive, several times the lv PMOS
XMDOWNL STATE SET_LOW VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as its partner
XMHOLDN STATE STATE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds the state
XMHOLDP STATE STATE_B VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, so the down-shift wins
XMHOLDBN STATE_B STATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHOLDBP STATE_B STATE VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT
XMOUTN OUT STATE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOUTP OUT STATE_B VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
