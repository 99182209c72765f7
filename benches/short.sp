* sialdo 1 Ohm short across VOUT for 20 us at 1 mA, from the regulated operating point
.include ../cells/sialdo.spice

.param vddd=1.2
.param load=1m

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

* SHORT
* 1 S switched on at 5 us and off at 25 us with 1 ns edges
VSHORT gshort 0 pwl(0 0 5u 0 5.001u 1 25u 1 25.001u 0)
VSENSE vout vshort 0
BSHORT vshort 0 i=v(vshort)*v(gshort)

XDUT vin 0 vddd vref vout ibias high low high low high low low low low cmp vgood fault pgood slew sialdo

* OPERATING POINT
.include ../benches/regulated_hints.spice

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) i(vsense)
tran 10n 37u
wrdata short.txt v(vout) i(vsense)

meas tran level avg v(vout) from=3u to=5u
meas tran short_avg avg i(vsense) from=15u to=25u
meas tran short_max max i(vsense) from=5u to=25u
meas tran release_peak_v max v(vout) from=25u to=37u
let short_ma = 1000*short_avg
let short_peak_ma = 1000*short_max
let vout_op_err_mv = 1000*abs(level - 1.2)

* RECOVERY
* The recovery ends at the last sample after the release that lies outside 1% of the level
* before the short. If VOUT is still outside that band at the end, recover_us is not printed,
* so its row has no value and fails.
let band = 0.01*level
let after = time gt 25u
let outside = after*(abs(v(vout) - level) gt band)
let last_out = vecmax(outside*time)
let stop = length(time) - 1
if outside[stop] > 0
  echo "short: VOUT never settled within 1% of its level by the end of the run"
  print short_ma short_peak_ma release_peak_v vout_op_err_mv
else
  let recover_us = 1e6*(last_out - 25u)
  print short_ma short_peak_ma release_peak_v recover_us vout_op_err_mv
end
.endc
.end
