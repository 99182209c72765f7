* sialdo load step 0.1 to 5 mA and back with 1 us edges
.include ../cells/sialdo.spice

.param vddd=1.2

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
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k

* TIA LOAD
* rise at 5 us and fall at 15 us; the post reads the same times
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 pwl(0 100u 5u 100u 6u 5m 15u 5m 16u 100u)
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias high low high low high low low low low cmp sialdo

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout)
tran 2n 25u
wrdata loadstep.txt v(vout)
.endc
.end
