* sialdo line step, VIN 1.8 to 3.3 V and back with 5 us edges, from the regulated operating point
.include ../cells/sialdo.spice

.param vddd=1.2
.param load=5m

* SUPPLIES
* VIN rises from 10 to 15 us and falls from 40 to 45 us, whatever the corner's vdd
VIN vin 0 pwl(0 1.8 10u 1.8 15u 3.3 40u 3.3 45u 1.8)
VDDD vddd 0 {vddd}
VBSUP bsup 0 {vdd}

* REFERENCE AND BIAS
VREF vref_src 0 0.6
RREF vref_src vref 1k
CREF vref 0 1p
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p

* LOGIC
* EN high, CAL low and SSDONE high from the outset, trim at 10000
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 {load}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias high low high low high low low low low cmp vgood fault pgood slew sialdo

* OPERATING POINT
* Hints for the whole regulated state: with VOUT and VFB alone the tt point fell back to a
* dead regulator, and with none ff at -20 C and 1.8 V finds no operating point.
.include ../benches/regulated_hints.spice

.option method=gear reltol=1e-4 rshunt=1e12
* KLU finds the operating point at ff_hot and 0.1 mA, where Sparse 1.3 stopped on the transient
* operating point once the lock-out's VDDD fault detector was in (CI run of 02ab370).
.option klu
.control
save v(vout) v(vin)
tran 10n 70u
wrdata line_step.txt v(vout) v(vin)
meas tran level_rise avg v(vout) from=8u to=10u
meas tran level_fall avg v(vout) from=38u to=40u
meas tran high_rise max v(vout) from=10u to=40u
meas tran low_rise min v(vout) from=10u to=40u
meas tran high_fall max v(vout) from=40u to=70u
meas tran low_fall min v(vout) from=40u to=70u
let rise_mv = 1000*max(vecmax(high_rise - level_rise), vecmax(level_rise - low_rise))
let fall_mv = 1000*max(vecmax(high_fall - level_fall), vecmax(level_fall - low_fall))
let vout_op_err_mv = 1000*abs(level_rise - 1.2)
print rise_mv fall_mv vout_op_err_mv
.endc
.end
