.subckt passfb VIN VSS GATE VOUT VFB

* PASS DEVICE
XMP VOUT GATE VIN VIN sg13_hv_pmos w=10u l=0.5u m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1 mm total, Vsg 1.1 V at 5 mA in ss_cold, saturated at 0.6 V drop

* DIVIDER
* Eight equal 7.5 kOhm units (four above VFB, four below) with a dummy at each end of the row.
XRD1 VOUT DV1 VSS rppd w=2u l=58u $ 2 um wide for ratio matching
XRD2 DV1 DV2 VSS rppd w=2u l=58u
XRD3 DV2 DV3 VSS rppd w=2u l=58u
XRD4 DV3 VFB VSS rppd w=2u l=58u
XRD5 VFB DV5 VSS rppd w=2u l=58u
XRD6 DV5 DV6 VSS rppd w=2u l=58u
XRD7 DV6 DV7 VSS rppd w=2u l=58u
XRD8 DV7 VSS VSS rppd w=2u l=58u
XRDUM1 VSS VSS VSS rppd w=2u l=58u
XRDUM2 VSS VSS VSS rppd w=2u l=58u

* OUTPUT CAPACITOR
XCO1 VOUT VSS cap_cmim w=91.3u l=91.3u $ 12.5 pF unit, eight give 100 pF
XCO2 VOUT VSS cap_cmim w=91.3u l=91.3u
XCO3 VOUT VSS cap_cmim w=91.3u l=91.3u
XCO4 VOUT VSS cap_cmim w=91.3u l=91.3u
XCO5 VOUT VSS cap_cmim w=91.3u l=91.3u
XCO6 VOUT VSS cap_cmim w=91.3u l=91.3u
XCO7 VOUT VSS cap_cmim w=91.3u l=91.3u
XCO8 VOUT VSS cap_cmim w=91.3u l=91.3u

XCWOUT VOUT VSS cparasitic c=200f
.ends passfb
