* refsel noise in regulation, switches alone
.include ../../cells/refsel.spice

VIN vin 0 {vdd}
VCAL cal_h 0 0
VSSDONE ssdone_h 0 {vdd}

* BIAS
IPB pbias 0 1u
XPD pbias pbias vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE AND FEEDBACK
* Both source resistors are noiseless so that only the switches are counted.
VREFSRC refsrc 0 0.6 ac 1
RREF refsrc vref 10k noisy=0
VFBSRC fbsrc 0 0.6
RFB fbsrc vfb 15k noisy=0

* INPUT PAIR GATES
CINP inp 0 0.3p
CINN inn 0 0.3p

XDUT vin 0 vref vfb inp inn cal_h ssdone_h pbias refsel

.control
op
let op_inp_mv = v(inp) * 1e3
echo "op_inp_mv = $&op_inp_mv"
noise v(inp,inn) vrefsrc dec 20 10 1meg
setplot noise1
let density_100k_nv = onoise_spectrum[80] * 1e9
echo "density_100k_nv = $&density_100k_nv"
setplot noise2
let input_uvrms = onoise_total * 1e6
let vout_uvrms = 2 * input_uvrms
echo "input_uvrms = $&input_uvrms"
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
