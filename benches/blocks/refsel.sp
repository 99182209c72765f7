* refsel block: inputs during CAL, soft-start ramp, regulation, and the clamp to VFB
.include ../../cells/refsel.spice

.param collapse=0

VIN vin 0 {vdd}

* BIAS
* One PBIAS diode at 1 uA, as the bias block gives it.
IPB pbias 0 1u
XPD pbias pbias vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE AND FEEDBACK
* VREF comes through 10 kOhm, so any current drawn from the pin shows as an input error.
* VFB sits at 0 during CAL, as the pass device is held off, and then follows INP through
* 15 kOhm and 5 pF, about 20 mV behind the ramp, as the loop does. With collapse=1 VFB is
* held at 0 from 10 to 14 us, as in a short at the output.
VREFSRC refsrc 0 0.6
RREF refsrc vref 10k
VREL release 0 pwl(0 0 2u 0 2.01u 1 10u 1 10.01u {1-collapse} 14u {1-collapse} 14.01u 1)
BFB fbsrc 0 v=v(inp)*v(release)
RFB fbsrc vfb 15k
CFB vfb 0 5p

* SEQUENCE
* CAL_H falls at 2 us and SSDONE_H rises at 6 us, the 4 us soft-start phase of the sequencer.
* With collapse=1 SSDONE_H falls at 11 us, as after a power-good fault, and rises again at 20 us.
VCAL cal_h 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
VSSDONE ssdone_h 0 pwl(0 0 6u 0 6.005u {vdd} 11u {vdd} 11.005u {vdd*(1-collapse)} 20u {vdd*(1-collapse)} 20.005u {vdd})

* INPUT PAIR GATES
CINP inp 0 0.3p
CINN inn 0 0.3p

XDUT vin 0 vref vfb inp inn cal_h ssdone_h pbias refsel

.save v(inp) v(inn) v(vref) v(vfb) v(fbsrc) i(vrefsrc) v(xdut.soft)
.tran 1n 22u

* CAL
.meas tran cal_inp_uv avg par('1e6*(v(inp)-0.6)') from=1.5u to=1.95u
.meas tran cal_inn_uv avg par('1e6*(v(inn)-0.6)') from=1.5u to=1.95u
.meas tran vref_cal_na avg par('-1e9*i(vrefsrc)') from=1.5u to=1.95u

* RAMP
* Times are taken from the middle of the CAL_H edge at 2.0025 us.
.meas tran ramp_start_mv find par('1e3*v(inp)') at=2.02u
.meas tran ramp_end_at when v(inp)=0.599 rise=1 from=2.1u
.meas tran ramp_us param='(ramp_end_at - 2.0025u) * 1e6'
.meas tran t100 when v(inp)=0.1 rise=1 from=2.1u
.meas tran t300 when v(inp)=0.3 rise=1 from=2.1u
.meas tran t500 when v(inp)=0.5 rise=1 from=2.1u
.meas tran slope_v_per_us param='0.4 / (t500 - t100) * 1e-6'
.meas tran slope_spread_pct param='100 * abs((t500 - t300) - (t300 - t100)) / (t500 - t100)'
.meas tran lead_mv max par('1e3*(v(inp)-v(vfb))') from=2.3u to=5.9u
.meas tran vref_droop_mv min par('1e3*(v(vref)-0.6)') from=2u to=6u
.meas tran pre_ssdone_uv avg par('1e6*(v(inp)-0.6)') from=5.9u to=5.99u
.meas tran vref_ramp_na avg par('-1e9*i(vrefsrc)') from=2.5u to=5.99u

* REGULATION
.meas tran ssdone_step_mv max par('1e3*abs(v(inp)-0.6)') from=6u to=6.3u
.meas tran reg_inp_uv avg par('1e6*(v(inp)-0.6)') from=9u to=10u
.meas tran reg_inn_uv avg par('1e6*(v(inn)-v(fbsrc))') from=9u to=10u
.meas tran vref_reg_na avg par('-1e9*i(vrefsrc)') from=9u to=10u

* CLAMP AFTER A COLLAPSE
* Meaningful with collapse=1 only: INP above VFB while VFB is held low, and the time from
* the release at 14 us until INP is back within 1 mV of VREF.
.meas tran clamp_mv avg par('1e3*(v(inp)-v(vfb))') from=13.5u to=13.95u
.meas tran recover_us max par('1e6*(time-14.01u)*(v(inp)<0.599)') from=14.01u to=19.9u

* WORST CASES
.meas tran input_error_uv param='max(max(abs(cal_inp_uv), abs(cal_inn_uv)), max(abs(reg_inp_uv), abs(reg_inn_uv)))'
.meas tran vref_dc_na param='max(abs(vref_cal_na), abs(vref_reg_na))'

.end
