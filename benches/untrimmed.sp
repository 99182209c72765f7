* sialdo output error before trim at 1 mA
.include ../cells/sialdo.spice

.param vddd=1.2
.param iload=1m

* SUPPLIES
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VBSUP bsup 0 {vdd}

* REFERENCE AND BIAS
VREF vref_src 0 0.6
RREF vref_src vref 1k
CREF vref 0 1p
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p

* LOGIC PINNED
* EN and SSDONE high, CAL and STROBE low, trim at mid code 10000
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias high low high low high low low low low cmp vgood fault pgood slew sialdo

* OPERATING POINT
* hints for the regulated state, without which ff at -20 C and 1.8 V finds none
.include ../benches/regulated_hints.spice

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout)
tran 10n 8u
meas tran vout_mean avg v(vout) from=6u to=8u
let vout_err_mv = 1000*abs(vout_mean - 1.2)
print vout_err_mv
.endc
.end
