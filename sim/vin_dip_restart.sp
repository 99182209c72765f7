* sialdo at 5 mA through a VIN dip from 2.5 V to 1.4 V and back in 10 us
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=5m

* SUPPLIES
* VIN falls from vdd to 1.4 V in 1 us at 25 us, stays 8 us and is back at 35 us.
VIN vin 0 pwl(0 {vdd} 25u {vdd} 26u 1.4 34u 1.4 35u {vdd})
VDDD vddd 0 {vddd}
VBSUP bsup 0 pwl(0 {vdd} 25u {vdd} 26u 1.4 34u 1.4 35u {vdd})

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
tran 20n 60u
meas tran t_ready when v(ready)=v(half) rise=1
meas tran vout_before avg v(vout) from=23u to=25u
meas tran vout_min min v(vout) from=25u to=60u
meas tran vout_max max v(vout) from=25u to=60u
meas tran vgood_h_min min v(xdut.xana.xcore.vgood_h) from=25u to=40u
meas tran t_vgood_fall when v(xdut.vgood)=v(half) fall=1 td=25u
meas tran t_vgood_rise when v(xdut.vgood)=v(half) rise=1 td=25u
meas tran t_ready_fall when v(ready)=v(half) fall=1 td=25u
meas tran t_ready_again when v(ready)=v(half) rise=1 td=30u
meas tran vout_end avg v(vout) from=58u to=60u
let drop_mv = 1e3*(vout_before - vout_min)
let peak_mv = 1e3*(vout_max - 1.2)
let err_end_mv = 1e3*(vout_end - 1.2)
print drop_mv peak_mv err_end_mv
.endc
.end
