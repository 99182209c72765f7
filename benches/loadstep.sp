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

* LOGIC
* The regulator starts from EN low, as in use, because its operating point with EN high is not
* found at every corner. CAL precharges the bias filters for 4 us, the soft start ends at 8.2 us,
* and the trim stays at 10000.
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k
VEN en_src 0 pwl(0 0 0.2u 0 0.201u {vddd})
REN en_src en 1k
VCAL cal_src 0 pwl(0 0 0.2u 0 0.201u {vddd} 4.2u {vddd} 4.201u 0)
RCAL cal_src cal 1k
VSSDONE ss_src 0 pwl(0 0 8.2u 0 8.201u {vddd})
RSS ss_src ssdone 1k

* TIA LOAD
* rise at 12 us and fall at 22 us; the post reads the same times
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 pwl(0 100u 12u 100u 13u 5m 22u 5m 23u 100u)
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en cal ssdone low high low low low low cmp vgood fault pgood slew sialdo

.option method=gear reltol=1e-4 rshunt=1e12
* With EN low, gmin and source stepping can leave every node NaN, and the transient operating point
* cannot start with its default 100 ns step; a 10 ns step over 10 us finds it.
.control
optran 1 1 1 10n 10u 0
save v(vout) v(pgood) v(vddd)
tran 10n 30u
wrdata loadstep.txt v(vout)

* POWER GOOD
* From 11 us, after the soft start, PGOOD must stay high through the step and back.
meas tran pgood_min min v(pgood) from=11u to=30u
meas tran vddd_level avg v(vddd) from=11u to=30u
let pgood_low_frac = pgood_min/vddd_level
print pgood_low_frac
.endc
.end
