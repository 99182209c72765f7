* refsel block: inputs during CAL, soft-start ramp, regulation, and the VREF pin's current
.include ../../cells/refsel.spice

VIN vin 0 {vdd}

* REFERENCE AND FEEDBACK
* VREF comes through 10 kOhm, so any current drawn from the pin shows as an input error.
VREFSRC refsrc 0 0.6
RREF refsrc vref 10k
VFBSRC fbsrc 0 pwl(0 0 2u 0 6u 0.6)
RFB fbsrc vfb 15k

* SEQUENCE
* CAL_H falls at 2 us and SSDONE_H rises at 6 us, the 4 us soft-start phase of the sequencer.
VCAL cal_h 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
VSSDONE ssdone_h 0 pwl(0 0 6u 0 6.005u {vdd})

* INPUT PAIR GATES
CINP inp 0 0.3p
CINN inn 0 0.3p

XDUT vin 0 vref vfb inp inn cal_h ssdone_h refsel

.save v(inp) v(inn) v(vref) v(fbsrc) i(vrefsrc)
.tran 1n 10u

* CAL
.meas tran cal_inp_uv avg par('1e6*(v(inp)-0.6)') from=1.5u to=1.95u
.meas tran cal_inn_uv avg par('1e6*(v(inn)-0.6)') from=1.5u to=1.95u
.meas tran vref_cal_na avg par('-1e9*i(vrefsrc)') from=1.5u to=1.95u

* RAMP
* Times are taken from the middle of the CAL_H edge at 2.0025 us.
.meas tran ramp_start_mv find par('1e3*v(inp)') at=2.02u
.meas tran ramp_1us_mv find par('1e3*v(inp)') at=3.0025u
.meas tran ramp_end_at when v(inp)=0.599 rise=1 from=2.1u
.meas tran ramp_us param='(ramp_end_at - 2.0025u) * 1e6'
.meas tran vref_droop_mv min par('1e3*(v(vref)-0.6)') from=2u to=6u
.meas tran pre_ssdone_uv avg par('1e6*(v(inp)-0.6)') from=5.9u to=5.99u
.meas tran vref_ramp_end_na avg par('-1e9*i(vrefsrc)') from=5.5u to=5.99u

* REGULATION
.meas tran ssdone_step_mv max par('1e3*abs(v(inp)-0.6)') from=6u to=6.3u
.meas tran reg_inp_uv avg par('1e6*(v(inp)-0.6)') from=9u to=10u
.meas tran reg_inn_uv avg par('1e6*(v(inn)-v(fbsrc))') from=9u to=10u
.meas tran vref_reg_na avg par('-1e9*i(vrefsrc)') from=9u to=10u

* WORST CASES
.meas tran input_error_uv param='max(max(abs(cal_inp_uv), abs(cal_inn_uv)), max(abs(reg_inp_uv), abs(reg_inn_uv)))'
* The soft start charges CSOFT from VREF by design, so only CAL and regulation count as DC.
.meas tran vref_dc_na param='max(abs(vref_cal_na), abs(vref_reg_na))'

.end
