uvlo thresholds on slow VIN ramps, VIN current, and the VREF check
.include ../../cells/uvlo.spice

.param vddd=1.2

* SUPPLIES
* VIN crosses 1.3 to 1.8 V up and 1.55 to 1.3 V down at 1 mV/us, so the tap filter
* lags by about 2 mV of VIN. Back at vdd, a 0.1 V step gives the filter's time constant,
* and then VREF falls at 3 mV/us.
VIN vin 0 pwl(0 0 10u 1.3 510u 1.8 520u {vdd} 570u {vdd} 580u 1.55 830u 1.3 840u 0 850u 0 860u {vdd}
+ 900u {vdd} 900.01u {vdd-0.1} 925u {vdd-0.1} 925.01u {vdd})
VDDD vddd 0 {vddd}
VREF vref_src 0 pwl(0 0.6 940u 0.6 1140u 0)
RREF vref_src vref 1k
CREF vref 0 1p

XDUT vin 0 vddd vref vgood_h vgood uvlo
CLOAD vgood_h 0 50f
CLOADL vgood 0 10f

* HALF LEVELS
EHALF half 0 vin 0 0.5
EHALFD halfd 0 vddd 0 0.5

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vin) v(vref) v(vgood_h) v(vgood) v(xdut.tap) v(half) v(halfd) i(vin) i(vddd)
tran 100n 1140u 0 500n
meas tran rise_v find v(vin) when v(vgood_h)=v(half) rise=1 td=15u
meas tran fall_v find v(vin) when v(vgood_h)=v(half) fall=1 td=570u
meas tran vref_fall_v find v(vref) when v(vgood_h)=v(half) fall=1 td=940u
meas tran vgood_rise_v find v(vin) when v(vgood)=v(halfd) rise=1 td=15u
meas tran tap_before find v(xdut.tap) at=899.9u
meas tran tap_after find v(xdut.tap) at=924.9u
let tap_level = tap_before - 0.632*(tap_before - tap_after)
meas tran t_tap when v(xdut.tap)=$&tap_level fall=1 td=900u
let filter_us = 1e6*(t_tap - 900.01e-6)
meas tran ivin_mean avg i(vin) from=540u to=570u
meas tran ivddd_mean avg i(vddd) from=540u to=570u
meas tran vgood_h_low_max_v max v(vgood_h) from=0 to=400u
meas tran vgood_low_max_v max v(vgood) from=0 to=400u
let ivin_ua = -1e6*ivin_mean
let ivddd_ua = -1e6*ivddd_mean
print ivin_ua ivddd_ua filter_us
.endc
.end
