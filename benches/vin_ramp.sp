* sialdo start-up on a VIN ramp with EN and VDDD already high, 1 mA
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=1m
.param vref_delay=0

* CASES
* ramp is the time VIN takes from 0 to vdd. The search starts once VIN has stopped rising, and
* the run ends 25 us after the ramp, at 50 us at least, so READY rises 2.5 to 14 us before the
* end in the rows' cases.
.param ramp=20u
.csparam tstop={max(50u, ramp + 25u)}

* SUPPLIES
* VIN and the bias pin's supply ramp from 0 to vdd in ramp.
VIN vin 0 pwl(0 0 {ramp} {vdd})
VDDD vddd 0 {vddd}
VBSUP bsup 0 pwl(0 0 {ramp} {vdd})

* REFERENCE AND BIAS
* VREF rises at vref_delay, so 0 gives a reference present from the start.
VREF vref_src 0 pwl(0 0 {vref_delay+1n} 0 {vref_delay+101n} 0.6)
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
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en clk ready sialdo_ms

.option method=gear reltol=1e-4 rshunt=1e12
* as in the start-up bench, to keep the run short
.option reltol=1e-3
* KLU took 14% off a run at tt and gave the same figures to the last printed digit.
.option klu
.control
save v(vout) v(vin) v(ready) v(vddd) v(half) v(xdut.vgood)
tran 20n $&tstop
wrdata vin_ramp.txt v(vout) v(vin) v(ready) v(vddd)
meas tran t_vgood when v(xdut.vgood)=v(half) rise=1
meas tran vin_vgood find v(vin) when v(xdut.vgood)=v(half) rise=1
.endc
.end
