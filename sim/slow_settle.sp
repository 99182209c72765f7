* sialdo settling after the soft start at a steady 1 mA, long run
.include ../cells/sialdo.spice

.param vddd=1.2
* CAL as long as the load-step bench holds it, or 14.2 us as the sequencer does
.param cal_end=4.2u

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
VCAL cal_src 0 pwl(0 0 0.2u 0 0.201u {vddd} {cal_end} {vddd} {cal_end+1n} 0)
RCAL cal_src cal 1k
VSSDONE ss_src 0 pwl(0 0 {cal_end+4u} 0 {cal_end+4.001u} {vddd})
RSS ss_src ssdone 1k

* TIA LOAD
* steady 1 mA, fading below 0.2 V as in the load-step bench
VLOAD iset 0 1m
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en cal ssdone low high low low low low cmp vgood fault pgood slew sialdo

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) v(xdut.s1a) v(xdut.s1b) v(xdut.xcore.pbias) v(xdut.xcore.nbias) v(xdut.xcore.xbias.hp) v(xdut.xcore.xbias.pbr)
tran 20n 120u
meas tran vout_12 find v(vout) at=12u
meas tran vout_22 find v(vout) at=22u
meas tran pbias_22 find v(xdut.xcore.pbias) at=22u
meas tran vout_25 find v(vout) at=25u
meas tran vout_40 find v(vout) at=40u
meas tran vout_80 find v(vout) at=80u
meas tran vout_120 find v(vout) at=120u
meas tran s1b_12 find v(xdut.s1b) at=12u
meas tran s1b_40 find v(xdut.s1b) at=40u
meas tran s1b_120 find v(xdut.s1b) at=120u
meas tran pbias_12 find v(xdut.xcore.pbias) at=12u
meas tran hp_12 find v(xdut.xcore.xbias.hp) at=12u
meas tran pbr_12 find v(xdut.xcore.xbias.pbr) at=12u
meas tran pbr_120 find v(xdut.xcore.xbias.pbr) at=120u
meas tran pbias_120 find v(xdut.xcore.pbias) at=120u
meas tran nbias_12 find v(xdut.xcore.nbias) at=12u
meas tran nbias_120 find v(xdut.xcore.nbias) at=120u
.endc
.end
