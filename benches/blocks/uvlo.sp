uvlo thresholds on slow VIN ramps, VIN current, the VREF check, VIN edges and dips, FAULT and SLEW
.include ../../cells/uvlo.spice

.param vddd=1.2

* SUPPLIES
* VIN crosses 1.3 to 1.8 V up and 1.55 to 1.3 V down at 1 mV/us, so the tap filter
* lags by about 2 mV of VIN. Back at vdd, a 0.1 V step gives the filter's time constant,
* and then VREF falls at 3 mV/us.
* VREF returns at 1142 us. From 1160 us VIN steps between 1.8 and 3.3 V, then dips to
* 1.2 V for 0.5 us and for 5 us, and at 1250 us steps to 1.2 V for 15 us. Edges are 100 ns.
* From 1280 us VIN is at 1.8 V, rises at 4 mV/us to 1.9 V and then at 40 mV/us to 2.3 V, and
* at 1360 us steps to 3.3 V. From 1400 us it rises from 1.8 V on a parabola whose slope grows
* by 0.5 mV/us each microsecond, in 2 us pieces, to 38 mV/us at 1476 us.
VIN vin 0 pwl(0 0 10u 1.3 510u 1.8 520u {vdd} 570u {vdd} 580u 1.55 830u 1.3 840u 0 850u 0 860u {vdd}
+ 900u {vdd} 900.01u {vdd-0.1} 925u {vdd-0.1} 925.01u {vdd}
+ 1160u {vdd} 1160.1u 3.3 1170u 3.3 1170.1u 1.8 1180u 1.8 1180.1u 3.3 1190u 3.3 1190.1u 1.8
+ 1200u 1.8 1200.1u {vdd}
+ 1210u {vdd} 1210.1u 1.2 1210.6u 1.2 1210.7u {vdd}
+ 1220u {vdd} 1220.1u 1.2 1225.1u 1.2 1225.2u {vdd}
+ 1250u {vdd} 1250.1u 1.2 1265u 1.2 1265.1u {vdd} 1280u {vdd}
+ 1280.1u 1.8 1300u 1.8 1325u 1.9 1335u 2.3 1360u 2.3 1360.1u 3.3 1385u 3.3 1385.1u 1.8 1400u 1.8
+ 1402u 1.8010 1404u 1.8040 1406u 1.8090 1408u 1.8160 1410u 1.8250 1412u 1.8360 1414u 1.8490 1416u 1.8640
+ 1418u 1.8810 1420u 1.9000 1422u 1.9210 1424u 1.9440 1426u 1.9690 1428u 1.9960 1430u 2.0250 1432u 2.0560
+ 1434u 2.0890 1436u 2.1240 1438u 2.1610 1440u 2.2000 1442u 2.2410 1444u 2.2840 1446u 2.3290 1448u 2.3760
+ 1450u 2.4250 1452u 2.4760 1454u 2.5290 1456u 2.5840 1458u 2.6410 1460u 2.7000 1462u 2.7610 1464u 2.8240
+ 1466u 2.8890 1468u 2.9560 1470u 3.0250 1472u 3.0960 1474u 3.1690 1476u 3.2440 1480u 3.2490)
VDDD vddd 0 {vddd}
VREF vref_src 0 pwl(0 0.6 940u 0.6 1140u 0 1141u 0 1142u 0.6)
RREF vref_src vref 1k
CREF vref 0 1p

XDUT vin 0 vddd vref vgood_h vgood fault slew uvlo
CLOAD vgood_h 0 50f
CLOADL vgood 0 10f
CLOADF fault 0 10f
CLOADS slew 0 10f

* HALF LEVELS
EHALF half 0 vin 0 0.5
EHALFD halfd 0 vddd 0 0.5

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vin) v(vref) v(vgood_h) v(vgood) v(fault) v(slew) v(xdut.tap) v(xdut.good) v(half) v(halfd) i(vin) i(vddd)
tran 100n 1480u 0 500n

* THRESHOLDS
meas tran rise_v find v(vin) when v(vgood_h)=v(half) rise=1 td=15u
meas tran fall_v find v(vin) when v(vgood_h)=v(half) fall=1 td=570u
meas tran vref_fall_v find v(vref) when v(vgood_h)=v(half) fall=1 td=940u
meas tran vgood_rise_v find v(vin) when v(vgood)=v(halfd) rise=1 td=15u

* TAP FILTER
meas tran tap_before find v(xdut.tap) at=899.9u
meas tran tap_after find v(xdut.tap) at=924.9u
let tap_level = tap_before - 0.632*(tap_before - tap_after)
meas tran t_tap when v(xdut.tap)=$&tap_level fall=1 td=900u
let filter_us = 1e6*(t_tap - 900.01e-6)

* CURRENTS AND LOW VIN
meas tran ivin_mean avg i(vin) from=540u to=570u
meas tran ivddd_mean avg i(vddd) from=540u to=570u
meas tran vgood_h_low_max_v max v(vgood_h) from=0 to=400u
meas tran vgood_low_max_v max v(vgood) from=0 to=400u
let ivin_ua = -1e6*ivin_mean
let ivddd_ua = -1e6*ivddd_mean

* EDGES AND DIPS
* The trip figures and the fall filter come from minima and integrals, which exist in
* every run, so a missing crossing gives a failing value instead of no value. VIN is 0
* at the start, hence the offset in the ratio.
let good_frac = v(vgood_h)/(v(vin) + 1e-9)
let good_margin = v(vgood_h) - v(half)
meas tran step_low_frac min good_frac from=1160u to=1210u
meas tran short_margin min good_margin from=1210u to=1220u
meas tran long_margin min good_margin from=1220u to=1226u
let dip_short_trip = short_margin lt 0
let dip_long_trip = long_margin lt 0

* FALL FILTER
* The step is timed from 1.42 V, within the measured trip levels. On a 100 ns edge the
* exact level moves it by under a nanosecond. filter_own_us is the part that follows the
* fall of the comparators' fault line GOOD.
let good_high = v(vgood_h) gt v(half)
meas tran t_trip when v(vin)=1.42 fall=1 td=1249u
meas tran good_left integ good_high from=$&t_trip to=1265u
let fall_filter_us = 1e6*good_left
let held_up = (v(xdut.good) lt v(half))*good_high
meas tran held_time integ held_up from=1250u to=1265u
let filter_own_us = 1e6*held_time

* COPY SKEW
* Time during which VGOOD_H and VGOOD disagree, on each edge of the long dip and the step.
let copy_high = v(vgood) gt v(halfd)
let disagree = abs(good_high - copy_high)
meas tran skew_dip_fall integ disagree from=1220u to=1225.1u
meas tran skew_dip_rise integ disagree from=1225.1u to=1250u
meas tran skew_step_fall integ disagree from=1250u to=1265u
meas tran skew_step_rise integ disagree from=1265u to=1280u
let skew_dip = (skew_dip_fall + skew_dip_rise + abs(skew_dip_fall - skew_dip_rise))/2
let skew_step = (skew_step_fall + skew_step_rise + abs(skew_step_fall - skew_step_rise))/2
let copy_skew_ns = 1e9*(skew_dip + skew_step + abs(skew_dip - skew_step))/2

* FAULT
* It must pulse on the short dip, for at least two clocks, and stay low while VIN is valid,
* both steady and on the steps. fault_stretch_ns is the time FAULT stays high once GOOD has
* returned at the end of the step to 1.2 V.
meas tran halfd_level find v(halfd) at=1150u
let fault_high = v(fault) gt v(halfd)
meas tran fault_short_max max v(fault) from=1210u to=1220u
meas tran fault_short_time integ fault_high from=1210u to=1220u
meas tran fault_steady_max max v(fault) from=540u to=570u
meas tran fault_step_max max v(fault) from=1150u to=1210u
let fault_dip_short = fault_short_max gt halfd_level
let fault_width_ns = 1e9*fault_short_time
let fault_valid_max = (fault_steady_max + fault_step_max + abs(fault_steady_max - fault_step_max))/2
let fault_false_trip = fault_valid_max gt halfd_level
let fault_after_good = fault_high*(v(xdut.good) gt v(half))
meas tran fault_stretch integ fault_after_good from=1265u to=1280u
let fault_stretch_ns = 1e9*fault_stretch

print ivin_ua ivddd_ua filter_us dip_short_trip dip_long_trip fall_filter_us filter_own_us copy_skew_ns
print fault_dip_short fault_width_ns fault_false_trip fault_stretch_ns

* SLEW
* It must stay low on the 1 mV/us ramp (past the first 100 us, after the start from 0), with
* VIN steady and on the 4 mV/us rise, be high at the end of the 40 mV/us rise, and fall soon
* after that rise and after the step to 3.3 V.
let slew_high = v(slew) gt v(halfd)
meas tran slew_ramp_max max v(slew) from=100u to=510u
meas tran slew_steady_max max v(slew) from=540u to=570u
meas tran slew_slow_max max v(slew) from=1300u to=1325u
let slew_quiet_max = max(max(slew_ramp_max, slew_steady_max), slew_slow_max)
let slew_false_trip = slew_quiet_max gt halfd_level
meas tran slew_at_rise find v(slew) at=1334.9u
let slew_rise_seen = slew_at_rise gt halfd_level
meas tran slew_after_rise integ slew_high from=1335u to=1360u
meas tran slew_after_step integ slew_high from=1360.1u to=1385u
let slew_release_us = 1e6*max(slew_after_rise, slew_after_step)
* slew_onset_mv_per_us is the parabola's slope when SLEW rises, which lags the detector's
* threshold by its time constant (about 2.5 us, near 1 mV/us here).
meas tran t_slew_onset when v(slew)=v(halfd) rise=1 td=1400u
let slew_onset_mv_per_us = 0.5e6*(t_slew_onset - 1400e-6)
print slew_false_trip slew_rise_seen slew_release_us slew_onset_mv_per_us
.endc
.end
