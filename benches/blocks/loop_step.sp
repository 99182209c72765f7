load step of the regulation loop, 0.1 to 5 mA and back with 1 us edges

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
* Step up at 2 us, back down at 12 us.
ILOAD VOUT 0 pwl(0 0.1m 2u 0.1m 3u 5m 12u 5m 13u 0.1m)
CLOAD VOUT 0 1p

.control
tran 2n 22u
meas tran vstart find v(vout) at=1.9u
meas tran vheavy find v(vout) at=11.9u
meas tran vlight find v(vout) at=21.9u
meas tran vmin min v(vout) from=2u to=12u
meas tran vpeak max v(vout) from=12u to=22u
let undershoot_mv = (vstart - vmin)*1e3
let overshoot_mv = (vpeak - vlight)*1e3
let err_up = abs(v(vout) - vheavy)
let err_down = abs(v(vout) - vlight)
meas tran tout_up when err_up=12m cross=last from=2u to=12u
meas tran tout_down when err_down=12m cross=last from=12u to=22u
let settle_us = (tout_up - 2u)*1e6
let settle_down_us = (tout_down - 12u)*1e6
meas tran v_at_5u find v(vout) at=5u
let err_at_3us_mv = abs(v_at_5u - vheavy)*1e3
print undershoot_mv settle_us err_at_3us_mv
print overshoot_mv vpeak settle_down_us
.endc
.end
