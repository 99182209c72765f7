* sialdo enable dropped during the trim search and raised again, 1 mA
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=1m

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

* CLOCK AND ENABLE
VCLK clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
RCLK clk_src clk 50
CCLK clk 0 20f
* EN falls in the middle of the search (bit 3 of 5) and rises again 2 us later.
VEN en_src 0 pwl(0 0 1u 0 1.001u {vddd} 12u {vddd} 12.001u 0 14u 0 14.001u {vddd})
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
* The second EN edge stops the run with 'timestep too small' at reltol=1e-3 and, at ss_cold, at
* 1e-4 too. Looser absolute tolerances let it through at reltol=1e-4.
.option abstol=1e-10 vntol=1e-5
* With EN low, gmin and source stepping can leave every node NaN, and the transient operating point
* cannot start with its default 100 ns step; a 10 ns step over 10 us finds it.
.control
optran 1 1 1 10n 10u 0
save v(vout) v(en) v(xdut.cal)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(vddd) v(half) v(xdut.ssdone)
tran 20n 42u
wrdata en_toggle.txt v(vout) v(en) v(xdut.cal) v(vddd)
meas tran t4 find v(xdut.trim4) at=41u
meas tran t3 find v(xdut.trim3) at=41u
meas tran t2 find v(xdut.trim2) at=41u
meas tran t1 find v(xdut.trim1) at=41u
meas tran t0 find v(xdut.trim0) at=41u
meas tran half_level find v(half) at=41u
let trim_code = 16*(t4 gt half_level) + 8*(t3 gt half_level) + 4*(t2 gt half_level) + 2*(t1 gt half_level) + (t0 gt half_level)
print trim_code
.endc
.end
