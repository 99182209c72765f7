.subckt levelshift VIN VSS VDDD IN OUT OUTB

* INPUT INVERTER
XMINN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one hv gate, tens of ps
XMINP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a centred threshold

* LATCH
XMPULLQB QB IN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips down to w=1u at ss, -20 C, VIN 3.3 V, VDDD 1.08 V, so twice that
XMPULLQ Q INB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as its partner
XMLOADQB QB Q VIN VIN sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and narrow to limit current at VIN 3.3 V
XMLOADQ Q QB VIN VIN sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as its partner
XCWQ Q VSS cparasitic c=2f
XCWQB QB VSS cparasitic c=2f

* Tie QB to VIN so that it rises with VIN while VDDD is absent.
XCHOLD VIN QB cap_cmim w=2u l=2u $ about 6 fF, keeps OUT under 40 mV during the VIN ramp

* VDDD DETECTOR
* The VDDD-gated PMOS sits in weak inversion behind one diode drop while VDDD is up,
* so the detector draws tens of nA at most. Never add a second diode: at VIN 1.8 V and
* -20 C the pull-up then becomes too weak to recover the hold state when VDDD is lost.
XMDIODE DIODE DIODE VIN VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to keep the leak under 10 nA at ff, 85 C
XMSENSEP VDDD_LOST VDDD DIODE VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while VDDD is up
XMSENSEN VDDD_LOST VDDD VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sinks the pull-up with margin at VDDD 1.08 V
XMHOLD Q VDDD_LOST VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overcomes the latch load before VDDD_LOST reaches VIN

* OUTPUT BUFFERS
XMOUTN OUT QB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 fF plus one hv gate within 1 ns
XMOUTP OUT QB VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to the NMOS
XMOUTBN OUTB Q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as for OUT
XMOUTBP OUTB Q VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as for OUT

.ends levelshift
