* pgood block: threshold on a slow VFB ramp, a short dip, a long drop, and the output levels
.include ../../cells/pgood.spice

.param vddd=1.2

* SUPPLIES
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}

* REFERENCE AND FEEDBACK
* VFB: in regulation until 5 us, a 75 mV dip of 300 ns (a 150 mV undershoot at VOUT), a
* drop to 0.45 V from 10 to 12 us, then down and back up at 2 mV/us for the thresholds.
VREFSRC refsrc 0 0.6
RREF refsrc vref 1k
VFB vfb 0 pwl(0 0.6 5u 0.6 5.02u 0.525 5.32u 0.525 5.34u 0.6 10u 0.6 10.02u 0.45 12u 0.45 12.02u 0.6
+ 16u 0.6 76u 0.48 80u 0.48 140u 0.6)

* ENABLE
VEN en_h 0 pwl(0 0 1u 0 1.005u {vdd})

XDUT vin 0 vddd vfb vref en_h pgood pgood
CPGOOD pgood 0 10f

.save v(pgood) v(vfb) i(vin)
.tran 5n 140u

* ENABLE
.meas tran en_low_max_v max v(pgood) from=0.1u to=0.95u
.meas tran good_at when v(pgood)=par('0.5*{vddd}') rise=1
.meas tran enable_us param='(good_at - 1.0025u) * 1e6'

* DIP
.meas tran dip_low_v min v(pgood) from=5u to=8u
.meas tran dip_trip param='dip_low_v < 0.5*vddd ? 1 : 0'

* DROP
.meas tran trip_at when v(pgood)=par('0.5*{vddd}') fall=1 from=10u
.meas tran trip_us param='(trip_at - 10.01u) * 1e6'
.meas tran back_at when v(pgood)=par('0.5*{vddd}') rise=1 from=12u
.meas tran back_us param='(back_at - 12.01u) * 1e6'

* THRESHOLDS
.meas tran vfb_fall find v(vfb) when v(pgood)=par('0.5*{vddd}') fall=1 from=16u
.meas tran vfb_rise find v(vfb) when v(pgood)=par('0.5*{vddd}') rise=1 from=80u
.meas tran threshold_frac param='vfb_fall / 0.6'
.meas tran threshold_rise_frac param='vfb_rise / 0.6'

* LEVELS AND CURRENT
.meas tran high_v avg v(pgood) from=8u to=9.9u
.meas tran low_v avg v(pgood) from=11.5u to=11.99u
.meas tran rail_error_mv param='1e3 * max(vddd - high_v, low_v)'
.meas tran ivin_ua avg par('-1e6*i(vin)') from=8u to=9.9u

.end
