* sialdo first stage held in calibration at code 16, against the start-up search's first STROBE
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
* EN and CAL rise as the sequencer raises them with VIN long valid, and its first STROBE
* comes 4.4 us after EN, at 5.4 us. CAL then stays high and the code stays at 10000.
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k
VEN en_src 0 pwl(0 0 1u 0 1.001u {vddd})
REN en_src en 1k
VCAL cal_src 0 pwl(0 0 1.3u 0 1.301u {vddd})
RCAL cal_src cal 1k

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 1m
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en cal low low high low low low low cmp vgood fault pgood slew sialdo

.option method=gear reltol=1e-4 rshunt=1e12
* With EN low, gmin and source stepping can leave every node NaN, and the transient operating point
* cannot start with its default 100 ns step; a 10 ns step over 10 us finds it.
.control
optran 1 1 1 10n 10u 0
save v(xdut.s1a) v(xdut.s1b)
tran 20n 60u
let ds1b = v(xdut.s1b) - v(xdut.s1a)
wrdata cal_hold.txt ds1b
meas tran strobe_v find ds1b at=5.4u
meas tran settled_v avg ds1b from=58u to=60u
let first_strobe_mv = 1000*strobe_v
let settled_mv = 1000*settled_v
let first_strobe_error_pct = 100*abs(strobe_v/settled_v - 1)
print first_strobe_mv settled_mv first_strobe_error_pct
.endc
.end
