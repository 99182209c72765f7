* sialdo at 1 mA with VIN ramped from 1.8 to 3.3 V in 10 us after READY
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=1m

* SUPPLIES
* VIN sits at 1.8 V through calibration and soft start and ramps to 3.3 V from 30 to 40 us.
VIN vin 0 pwl(0 1.8 30u 1.8 40u 3.3)
VDDD vddd 0 {vddd}
VBSUP bsup 0 pwl(0 1.8 30u 1.8 40u 3.3)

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
* GATE, the first stage, the bias lines and the fast path's sense nodes
save v(vout) v(vin) v(xdut.xana.gate) v(xdut.xana.s1a) v(xdut.xana.s1b) v(xdut.xana.xcore.pbias) v(xdut.xana.xcore.nbias) v(xdut.xana.xcore.nadapt) v(xdut.xana.xcore.xloop.xfast_xn) v(xdut.xana.xcore.xloop.xfast_xp) v(xdut.xana.xcore.inp) v(xdut.xana.xcore.inn) v(xdut.xana.vfb)
tran 20n 50u
wrdata line.txt v(vout) v(vin) v(xdut.xana.gate) v(xdut.xana.s1a) v(xdut.xana.s1b) v(xdut.xana.xcore.pbias) v(xdut.xana.xcore.nbias) v(xdut.xana.xcore.nadapt) v(xdut.xana.xcore.xloop.xfast_xn) v(xdut.xana.xcore.xloop.xfast_xp) v(xdut.xana.xcore.inp) v(xdut.xana.xcore.inn) v(xdut.xana.vfb)
.endc
.end
