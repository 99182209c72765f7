* sialdo calibration with VIN held 20 mV above the lock-out's rising edge, then 3.3 V
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=1m
.param vin_edge=1.734

* SUPPLIES
* VIN settles 20 mV above the rising edge measured at ss_cold, is held there through
* calibration and soft start, and is then ramped to 3.3 V.
VIN vin 0 pwl(0 0 20u {vin_edge+0.02} 55u {vin_edge+0.02} 65u 3.3)
VDDD vddd 0 {vddd}
VBSUP bsup 0 pwl(0 0 20u {vin_edge+0.02} 55u {vin_edge+0.02} 65u 3.3)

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
VEN en_src 0 {vddd}
REN en_src en 1k
CEN en 0 20f

* LOGIC THRESHOLD
EHALF half 0 vddd 0 0.5

* TIA LOAD
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en clk ready sialdo_ms

* PLANTED OFFSET
* 0.8 uA, as the start-up bench plants through ioff_s1a
IOFFSET 0 xdut.xana.s1a 0.8u

.option method=gear reltol=1e-4 rshunt=1e12
.option reltol=1e-3
.control
save v(vout) v(vin) v(xdut.xana.gate) v(ready) v(half) v(xdut.vgood) v(xdut.cal)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 20n 130u
wrdata u1_edge_offset.txt v(vout) v(vin) v(xdut.xana.gate)
meas tran t_vgood when v(xdut.vgood)=v(half) rise=1
meas tran vin_at_vgood find v(vin) when v(xdut.vgood)=v(half) rise=1
meas tran t_cal_fall when v(xdut.cal)=v(half) fall=1
meas tran vin_at_cal_fall find v(vin) when v(xdut.cal)=v(half) fall=1
meas tran t_ready when v(ready)=v(half) rise=1
meas tran vout_before_ramp avg v(vout) from=53u to=55u
meas tran vout_end avg v(vout) from=128u to=130u
meas tran t4 find v(xdut.trim4) at=129u
meas tran t3 find v(xdut.trim3) at=129u
meas tran t2 find v(xdut.trim2) at=129u
meas tran t1 find v(xdut.trim1) at=129u
meas tran t0 find v(xdut.trim0) at=129u
meas tran half_level find v(half) at=129u
let trim_code = 16*(t4 gt half_level) + 8*(t3 gt half_level) + 4*(t2 gt half_level) + 2*(t1 gt half_level) + (t0 gt half_level)
let err_before_ramp_mv = 1e3*(vout_before_ramp - 1.2)
let err_end_mv = 1e3*(vout_end - 1.2)
print trim_code err_before_ramp_mv err_end_mv
.endc
.end
