supply rejection of the loop at 5 mA, VIN 1.8 V at every corner

* CORNER
.include build/models_tt.spice
.temp 27
.param vin=1.8

.include cells/bias.spice
.include cells/ea.spice
.include cells/fastpath.spice
.include cells/passfb.spice
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND INPUTS
VVIN VIN 0 dc {vin} ac 1
IBIAS 0 IBIAS dc 1u
VEN EN_H 0 dc {vin}
VCAL CAL_H 0 dc 0
VHOLD HOLD_H 0 dc 0
VREF VREF 0 dc 0.6
RREF VREF INP 1k noisy=0

* LOOP
XBIAS VIN 0 IBIAS EN_H CAL_H GATE NBIAS PBIAS NADAPT bias
XEA VIN 0 INP VFB S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFP VIN 0 VOUT GATE NBIAS PBIAS NADAPT EN_H fastpath
XCWG GATE 0 cparasitic c=100f
XPFB VIN 0 GATE VOUT VFB passfb

* LOAD
ILOAD VOUT 0 dc 5m
CLOAD VOUT 0 1p

.control
op
ac dec 20 10 10meg
let rej = -db(v(vout))
meas ac dc_db find rej at=10
meas ac at_100k_db find rej at=100e3
meas ac at_1meg_db find rej at=1e6
meas ac worst_db min rej
.endc
.end
