* sialdo ground current at 0.1 mA after calibration
.include ../cells/sialdo_ms.spice

.param vddd=1.2
.param iload=100u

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
VEN en_src 0 pwl(0 0 1u 0 1.001u {vddd})
REN en_src en 1k
CEN en 0 20f

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

XDUT vin 0 vddd vref vout ibias en clk ready sialdo_ms

.option method=gear reltol=1e-4 rshunt=1e12
* as in the start-up bench, to keep the run short
.option reltol=1e-3
* With EN low, gmin and source stepping can leave every node NaN, and the transient operating point
* cannot start with its default 100 ns step; a 10 ns step over 10 us finds it.
.control
optran 1 1 1 10n 10u 0
save i(vin) i(vddd) v(ready) v(vout)
* The window follows READY (near 20 us), so a longer sequence cannot put it inside the
* search; if READY rises too late for the window, the measure fails and so does the run.
tran 20n 28u
meas tran t_ready when v(ready)=0.6 rise=1
let window_start = t_ready + 4e-6
let window_stop = t_ready + 6e-6
meas tran vin_mean avg i(vin) from=$&window_start to=$&window_stop
meas tran vddd_mean avg i(vddd) from=$&window_start to=$&window_stop
let ground_ua = -1e6*vin_mean - 100
let vddd_ua = -1e6*vddd_mean
print ground_ua
print vddd_ua
.endc
.end
