* sialdo supply rejection at 5 mA
.include ../cells/sialdo.spice

.param vddd=1.2

* SUPPLIES
VIN vin 0 dc {vdd} ac 1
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
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 5m
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias high low high low high low low low low cmp vgood fault pgood slew sialdo

* OPERATING POINT
* hints for the regulated state, without which ff at -20 C and 1.8 V finds none
.include ../benches/regulated_hints.spice

.option method=gear reltol=1e-4 rshunt=1e12
.control
* OPERATING POINT
* An operating point that fell back to a transient one can be a dead regulator, which
* gives huge rejection and no noise, so the regulated level is printed for a row.
op
let vout_op_err_mv = 1000*abs(v(vout) - 1.2)
print vout_op_err_mv

save v(vout)
ac dec 20 10 100meg
wrdata psrr.txt v(vout)
let rejection = -db(v(vout))
meas ac dc_db find rejection at=10
meas ac at_100k_db find rejection at=100k
meas ac lowest_db min rejection
.endc
.end
