* loopcore's current limit at DC: the loop core, its bias and the pass device into 1 Ohm
.include ../../cells/bias.spice
.include ../../cells/loopcore.spice
.include ../../cells/passfb.spice

* SUPPLIES AND LOGIC
* EN high, CAL and HOLD low, trim at 10000
VIN vin 0 {vdd}
VBSUP bsup 0 {vdd}
VHIGH hi_src 0 {vdd}
VLOW lo_src 0 0
REN hi_src en 1k
RCAL lo_src cal 1k
RHOLD lo_src hold 1k
RT4 hi_src t4 1k
RTB4 lo_src tb4 1k
RTLOW lo_src tlow 1k
RTHIGH hi_src thigh 1k

* REFERENCE AND BIAS
VREF vref_src 0 0.6
RREF vref_src inp 1k
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p

* LOOP
* INN sits on VFB, so with VOUT shorted the amplifier asks for its whole current and the
* limit alone holds the pass device.
XBIAS vin 0 ibias en cal gate nbias pbias nadapt bias
XLOOP vin 0 inp vfb vout gate s1a s1b nbias pbias nadapt cal hold en
+ t4 tlow tlow tlow tlow tb4 thigh thigh thigh thigh loopcore
XPASS vin 0 gate vout vfb passfb

* SHORT
RSHORT vout 0 1
ILOAD vout 0 1m

.nodeset v(vout)=0.02 v(vfb)=0.01 v(gate)={vdd-1.2}
.control
op
let short_dc_ma = 1000*v(vout) + 1
let vout_short_mv = 1000*v(vout)
print short_dc_ma vout_short_mv
.endc
.end
