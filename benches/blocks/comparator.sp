* comparator block: seven decisions on a small input of either sign
.include ../../cells/comparator.spice

.param vddd=1.2
.param cm=0.75 $ S1A and S1B sit near 0.67 to 0.84 V at the calibration balance
.param dv=1m
.param rs1b=5k $ 500k for the first stage's output

* SUPPLIES
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}

* STROBE
* One 100 ns clock high every 1.2 us, as the SAR strobes once in each 12-clock bit.
VSTROBE strobe_src 0 pulse(0 {vddd} 1u 100p 100p 100n 1.2u)
RSTROBE strobe_src strobe 100
CSTROBE strobe 0 5f

* INPUT
* The sign changes 0.6 us before each strobe, in the order - + - - + + -, so the bench sees
* each flip and each repeat of a decision. S1A is the mirror diode (about 5 kOhm). S1B is the
* first stage's output (about 500 kOhm), where kickback stays through the decision and acts as
* an offset of a few mV, so the 1 mV case takes equal sources and the rows at rs1b=500k a larger input.
VSIGN sign 0 pwl(0 -1 1.4u -1 1.41u 1 2.6u 1 2.61u -1 5u -1 5.01u 1 7.4u 1 7.41u -1)
BINP inp_src 0 v={cm}+{dv}/2*v(sign)
BINN inn_src 0 v={cm}-{dv}/2*v(sign)
RINP inp_src inp 5k
RINN inn_src inn {rs1b}
CINP inp 0 0.2p
CINN inn 0 0.2p

XDUT vin 0 vddd inp inn strobe out comparator
CLOAD out 0 10f

.save v(strobe) v(out) v(sign) i(vin)
.tran 1n 8.6u

* DECISIONS
* OUT is read 95 ns after each strobe rises, just before the clock edge that samples it.
.meas tran out_1 find v(out) at=1.095u
.meas tran out_2 find v(out) at=2.295u
.meas tran out_3 find v(out) at=3.495u
.meas tran out_4 find v(out) at=4.695u
.meas tran out_5 find v(out) at=5.895u
.meas tran out_6 find v(out) at=7.095u
.meas tran out_7 find v(out) at=8.295u
.meas tran errors param='(out_1 > vddd/2) + (out_2 < vddd/2) + (out_3 > vddd/2) + (out_4 > vddd/2) + (out_5 < vddd/2) + (out_6 < vddd/2) + (out_7 > vddd/2)'

* DECISION TIMES
* From STROBE at half VDDD to OUT at half VDDD, on the four decisions that flip OUT.
.meas tran t_rise_2 trig at=2.20005u targ v(out) val={vddd/2} rise=1 td=2.2u
.meas tran t_fall_3 trig at=3.40005u targ v(out) val={vddd/2} fall=1 td=3.4u
.meas tran t_rise_5 trig at=5.80005u targ v(out) val={vddd/2} rise=1 td=5.8u
.meas tran t_fall_7 trig at=8.20005u targ v(out) val={vddd/2} fall=1 td=8.2u
.meas tran decide_ns param='1e9*max(max(t_rise_2, t_fall_3), max(t_rise_5, t_fall_7))'

* IDLE CURRENT
.meas tran ivin_idle_na avg par('-1e9*i(vin)') from=1.6u to=2.1u

.end
