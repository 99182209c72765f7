regulation and ground current of the loop at 0.1, 1 and 5 mA

* CORNER
.include build/models_tt.spice
.temp 27
.param vin=2.5

.include cells/bias.spice
.include cells/ea.spice
.include cells/fastpath.spice
.include cells/passfb.spice
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND INPUTS
VVIN VIN 0 dc {vin}
IBIAS 0 IBIAS dc 1u
VEN EN_H 0 dc {vin}
VCAL CAL_H 0 dc 0
VHOLD HOLD_H 0 dc 0
VREF VREF 0 dc 0.6
RREF VREF INP 1k

* LOOP
XBIAS VIN 0 IBIAS EN_H CAL_H GATE NBIAS PBIAS NADAPT bias
XEA VIN 0 INP VFB S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFP VIN 0 VOUT GATE NBIAS PBIAS NADAPT EN_H fastpath
XCWG GATE 0 cparasitic c=100f
XPFB VIN 0 GATE VOUT VFB passfb

* LOAD
ILOAD VOUT 0 dc 0.1m
CLOAD VOUT 0 1p

.control
op
let ground_ua = (-i(vvin) - 0.1m)*1e6
let vout_0m1 = v(vout)
print ground_ua vout_0m1

alter @iload[dc] = 1m
op
let vout_1m = v(vout)
print vout_1m

alter @iload[dc] = 5m
op
let vout_5m = v(vout)
let s1b_s1a_5m_mv = (v(s1b) - v(s1a))*1e3
print vout_5m s1b_s1a_5m_mv
.endc
.end
