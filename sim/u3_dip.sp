* sialdo at 5 mA through a 1 us VIN dip to 50 mV below the lock-out's falling edge
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=5m
.param vin_fall=1.414

* SUPPLIES
* VIN sits at vdd, dips at 25 us with 0.1 us edges and is back at 26.2 us.
VIN vin 0 pwl(0 {vdd} 25u {vdd} 25.1u {vin_fall-0.05} 26.1u {vin_fall-0.05} 26.2u {vdd})
VDDD vddd 0 {vddd}
VBSUP bsup 0 {vdd}

* REFERENCE AND BIAS
VREF vref_src 0 0.6
RREF vref_src vref 1k
CREF vref 0 1p
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p

* CLOCK AND ENABLE
VCLK clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
RCLK clk_src clk 50
CCLK clk 0 20f
VEN en_src 0 pwl(0 0 1u 0 1.001u {vddd})
REN en_src en 1k
CEN en 0 20f

* LOGIC THRESHOLD
EHALF half 0 vddd 0 0.5

* TIA LOAD
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en clk ready sialdo_ms

.option method=gear reltol=1e-4 rshunt=1e12
.option reltol=1e-3
.control
save v(vout) v(vin) v(ready) v(half) v(xdut.vgood) v(xdut.xana.xcore.vgood_h) v(xdut.cal)
tran 20n 35u
meas tran t_ready when v(ready)=v(half) rise=1
meas tran vout_before avg v(vout) from=23u to=25u
meas tran vout_min min v(vout) from=25u to=35u
meas tran vgood_h_min min v(xdut.xana.xcore.vgood_h) from=25u to=35u
meas tran vgood_min min v(xdut.vgood) from=25u to=35u
meas tran ready_min min v(ready) from=25u to=35u
meas tran cal_max max v(xdut.cal) from=25u to=35u
meas tran vout_end avg v(vout) from=33u to=35u
let drop_mv = 1e3*(vout_before - vout_min)
let err_end_mv = 1e3*(vout_end - 1.2)
print drop_mv err_end_mv
.endc
.end
