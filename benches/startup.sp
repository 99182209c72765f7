* sialdo start-up: enable, calibration and regulation at 1 mA
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=1m
.param ioff_s1a=0
.param ioff_s1b=0

* CASES
* EN rises at en_rise, late enough that VGOOD has been high 80 clocks when the bias phase ends,
* as with VIN long valid in use. en_drop, where set, drops EN at that time and raises it again
* 2 us later. vin_step=1 steps VIN from 0 at time zero instead of starting with it valid.
.param en_rise=5u
.param en_drop=0
.param vin_step=0
* dip_at, where set, dips VIN to 1.2 V for 0.5 us from that time, and the run allows a restart
* of the search after it (records only).
.param dip_at=1

* RUN LENGTH
* READY rises 15.3 us after EN's last rise with VIN long valid. After a VIN step the lock-out's
* tap filter holds VGOOD low for up to 14 us at 1.8 V (ss_cold) and under 4 us above it, and
* the search then waits 8 us more. The run ends 5 us after READY, where VOUT's mean over the
* last 2 us is read.
.param en_last={en_drop > 0 ? en_drop + 2u : en_rise}
.param step_ready={vdd < 2 ? 36.5u : 26u}
.param ready_est={max(max(en_last + 15.3u, vin_step*step_ready), (dip_at < 1)*(dip_at + 16u))}
.csparam tstop={ready_est + 5u}
.param drop_at={en_drop > 0 ? en_drop : 1}

* SUPPLIES
VIN vin 0 pwl(0 {vdd*(1 - vin_step)} 300n {vdd} {dip_at} {vdd} {dip_at+50n} 1.2 {dip_at+450n} 1.2 {dip_at+500n} {vdd})
VDDD vddd 0 {vddd}
VBSUP bsup 0 pwl(0 {vdd*(1 - vin_step)} 300n {vdd})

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
VEN en_src 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vddd} {drop_at} {vddd} {drop_at+1n} 0 {drop_at+2u} 0 {drop_at+2u+1n} {vddd})
REN en_src en 1k
CEN en 0 20f

* LOGIC THRESHOLD
EHALF half 0 vddd 0 0.5

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en clk ready sialdo_ms

* PLANTED OFFSET
* Rows set one of these to 0.8 uA, about 4.6 mV at the input, which calibration must null.
* The trim spans about 7 mV at the input either way.
IOFFA 0 xdut.xana.s1a {ioff_s1a}
IOFFB 0 xdut.xana.s1b {ioff_s1b}

.option method=gear reltol=1e-4 rshunt=1e12
* The run must stay under 90 s. reltol=1e-3 takes a third off and moved VOUT's mean by under 1 uV at tt.
.option reltol=1e-3
* With EN low, gmin and source stepping left every node NaN in some mismatch samples under Sparse
* 1.3 and under KLU, and the transient operating point could not start with its default 100 ns
* step. KLU with a 10 ns step over 10 us finds it in each of them.
.option klu
.control
optran 1 1 1 10n 10u 0
save v(vout) v(en) v(ready) v(xdut.cal) v(xdut.strobe) v(xdut.xana.s1a) v(xdut.xana.s1b)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(vddd) v(half) v(xdut.ssdone)
tran 20n $&tstop
wrdata startup.txt v(vout) v(en) v(xdut.cal) v(vddd)
wrdata startup_codes.txt v(ready) v(xdut.strobe) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
let ds1b = v(xdut.xana.s1b) - v(xdut.xana.s1a)
meas tran ds1b_1 find ds1b when v(xdut.strobe)=v(half) rise=1
meas tran ds1b_2 find ds1b when v(xdut.strobe)=v(half) rise=2
meas tran ds1b_3 find ds1b when v(xdut.strobe)=v(half) rise=3
meas tran ds1b_4 find ds1b when v(xdut.strobe)=v(half) rise=4
meas tran ds1b_5 find ds1b when v(xdut.strobe)=v(half) rise=5
meas tran vout_ramp_end find v(vout) when v(xdut.ssdone)=v(half) rise=1
let code_time = tstop - 1u
meas tran t4 find v(xdut.trim4) at=$&code_time
meas tran t3 find v(xdut.trim3) at=$&code_time
meas tran t2 find v(xdut.trim2) at=$&code_time
meas tran t1 find v(xdut.trim1) at=$&code_time
meas tran t0 find v(xdut.trim0) at=$&code_time
meas tran half_level find v(half) at=$&code_time
let trim_code = 16*(t4 gt half_level) + 8*(t3 gt half_level) + 4*(t2 gt half_level) + 2*(t1 gt half_level) + (t0 gt half_level)
print trim_code
.endc
.end
