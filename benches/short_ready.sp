* sialdo 1 Ohm short across VOUT for 20 us at 1 mA after READY, with the sequencer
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
* EN at 1 us, so the search waits for VGOOD's 80 clocks and READY rises near 20 us.
VCLK clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
RCLK clk_src clk 50
CCLK clk 0 20f
VEN en_src 0 pwl(0 0 1u 0 1.001u {vddd})
REN en_src en 1k
CEN en 0 20f

* LOGIC THRESHOLD
EHALF half 0 vddd 0 0.5

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

* SHORT
* 1 S from 23 to 43 us with 1 ns edges; the post reads the same times. READY returns up
* to 15 us after the release (ss_cold), so the run goes on 21 us past it.
VSHORT gshort 0 pwl(0 0 23u 0 23.001u 1 43u 1 43.001u 0)
BSHORT vout 0 i=v(vout)*v(gshort)

XDUT vin 0 vddd vref vout ibias en clk ready sialdo_ms

.option method=gear reltol=1e-4 rshunt=1e12
* As in the start-up deck: reltol=1e-3 for run time, and KLU with a 10 ns step for the
* transient operating point with EN low.
.option reltol=1e-3
.option klu
.control
optran 1 1 1 10n 10u 0
save v(vout) v(ready) v(vddd)
tran 20n 64u
wrdata short_ready.txt v(vout) v(ready) v(vddd)
.endc
.end
