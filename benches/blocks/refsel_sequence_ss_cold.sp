refsel sequence at ss_cold
.include build/models_ss.spice
.include cells/refsel.spice
.temp -20
.option method=gear reltol=1e-4
.param vin=1.8

VVIN VIN 0 {vin}

* REFERENCE AND FEEDBACK
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 10k
VFBSRC FBSRC 0 PWL(0 0 2u 0 6u 0.6)
RFB FBSRC VFB 15k

* SEQUENCE
VCAL CAL_H 0 PWL(0 {vin} 2u {vin} 2.005u 0)
VSSDONE SSDONE_H 0 PWL(0 0 6u 0 6.005u {vin})

* INPUT PAIR GATES
CINP INP 0 0.3p
CINN INN 0 0.3p

XREFSEL VIN 0 VREF VFB INP INN CAL_H SSDONE_H refsel

.save v(inp) v(inn) v(vref) v(fbsrc) i(vrefsrc)
.tran 1n 10u

* CAL
.meas tran cal_inp_uv find par('1e6*(v(inp)-0.6)') at=1.9u
.meas tran cal_inn_uv find par('1e6*(v(inn)-0.6)') at=1.9u
.meas tran cal_iref_na find par('-1e9*i(vrefsrc)') at=1.9u

* RAMP
* Times are taken from the middle of the CAL_H edge at 2.0025 us, and VREF
* error from the 0.6 V source, so loading through RREF counts against it.
.meas tran ramp_start_mv find par('1e3*v(inp)') at=2.02u
.meas tran ramp_1us_mv find par('1e3*v(inp)') at=3.0025u
.meas tran ramp_2us_mv find par('1e3*v(inp)') at=4.0025u
.meas tran ramp_3us_mv find par('1e3*v(inp)') at=5.0025u
.meas tran ramp_end_at when v(inp)=0.599 rise=1 from=2.1u
.meas tran ramp_us param='(ramp_end_at - 2.0025u) * 1e6'
.meas tran vref_droop_mv min par('1e3*(v(vref)-0.6)') from=2u to=6u

* SSDONE
.meas tran pre_ssdone_uv find par('1e6*(v(inp)-0.6)') at=5.99u
.meas tran step_max_mv max par('1e3*(v(inp)-0.6)') from=6u to=6.3u
.meas tran step_min_mv min par('1e3*(v(inp)-0.6)') from=6u to=6.3u
.meas tran step_area_mvns integ par('1e12*(v(inp)-0.6)') from=6u to=6.3u
.meas tran step_100ns_uv find par('1e6*(v(inp)-0.6)') at=6.1u
.meas tran inp_uv avg par('1e6*(v(inp)-0.6)') from=9u to=10u
.meas tran inn_fb_uv avg par('1e6*(v(inn)-v(fbsrc))') from=9u to=10u
.meas tran iref_pa avg par('-1e12*i(vrefsrc)') from=9u to=10u
.end
