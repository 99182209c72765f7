refsel noise in regulation at ss_cold
.include build/models_ss.spice
.include cells/refsel.spice
.temp -20
.option method=gear reltol=1e-4

VVIN VIN 0 1.8
VCAL CAL_H 0 0
VSSDONE SSDONE_H 0 1.8

* REFERENCE AND FEEDBACK
* Both source resistors are noiseless so that only the switches are counted.
VREFSRC REFSRC 0 0.6 ac 1
RREF REFSRC VREF 10k noisy=0
VFBSRC FBSRC 0 0.6
RFB FBSRC VFB 15k noisy=0

* INPUT PAIR GATES
CINP INP 0 0.3p
CINN INN 0 0.3p

XREFSEL VIN 0 VREF VFB INP INN CAL_H SSDONE_H refsel

.control
op
noise v(inp,inn) vrefsrc dec 20 10 1meg
setplot noise1
let density_nv = onoise_spectrum[80] * 1e9
echo "density_100k_nv = $&density_nv"
setplot noise2
let input_uvrms = onoise_total * 1e6
let vout_uvrms = 2 * input_uvrms
echo "input_uvrms = $&input_uvrms"
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
