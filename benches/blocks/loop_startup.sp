start-up of the loop: enable, 2 us of calibration hold, soft-start ramp

* CORNER
.include build/models_tt.spice
.temp 27
.param vin=2.5

.include cells/bias.spice
.include cells/ea.spice
.include cells/fastpath.spice
.include cells/passfb.spice
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND SEQUENCE
* EN_H rises at 0.5 us, CAL_H and HOLD_H are released at 2.7 us and INP then ramps
* from 0 to VREF in 4 us, as the sequencer and refsel would drive them.
VVIN VIN 0 dc {vin}
IBIAS 0 IBIAS dc 1u
VEN EN_H 0 pwl(0 0 0.5u 0 0.51u {vin})
VCAL CAL_H 0 pwl(0 0 0.7u 0 0.71u {vin} 2.7u {vin} 2.71u 0)
VHOLD HOLD_H 0 pwl(0 {vin} 2.7u {vin} 2.71u 0)
VREF VREF 0 dc 0.6
VRAMP RAMP 0 pwl(0 0.6 2.7u 0.6 2.71u 0 6.7u 0.6)
RREF RAMP INP 1k

* INPUT SELECT
* Ideal bench switches stand in for refsel: INN sits at VREF while CAL_H is high.
SREF INN VREF CAL_H 0 swcal
ECALB CALB 0 VIN CAL_H 1
SFB INN VFB CALB 0 swcal
.model swcal sw vt=1.2 vh=0.1 ron=100 roff=1e12

* LOOP
XBIAS VIN 0 IBIAS EN_H CAL_H GATE NBIAS PBIAS NADAPT bias
XEA VIN 0 INP INN S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFP VIN 0 VOUT GATE NBIAS PBIAS NADAPT EN_H fastpath
XCWG GATE 0 cparasitic c=100f
XPFB VIN 0 GATE VOUT VFB passfb

* LOAD
* 1 mA sink that fades out below 0.1 V, so the idle output is not pulled negative.
BLOAD VOUT 0 i = 1m*min(max(v(vout), 0)/0.1, 1)
CLOAD VOUT 0 1p

.control
tran 5n 12u
meas tran ioff_ua find i(vvin) at=0.4u
let ioff_ua = -ioff_ua*1e6
meas tran gate_cal find v(gate) at=2.6u
meas tran vin_cal find v(vin) at=2.6u
meas tran plate_cal find v(xea.cmx) at=2.6u
meas tran s1a_cal find v(s1a) at=2.6u
meas tran s1b_cal find v(s1b) at=2.6u
meas tran nbias_cal find v(nbias) at=2.6u
meas tran nbias_run find v(nbias) at=11.9u
meas tran pbias_cal find v(pbias) at=2.6u
meas tran pbias_run find v(pbias) at=11.9u
let gate_hold_mv = (vin_cal - gate_cal)*1e3
let plate_mv = (plate_cal - s1a_cal)*1e3
let s1b_s1a_cal_mv = (s1b_cal - s1a_cal)*1e3
let nbias_step_mv = (nbias_run - nbias_cal)*1e3
let pbias_step_mv = (pbias_run - pbias_cal)*1e3
print ioff_ua gate_hold_mv plate_mv s1b_s1a_cal_mv nbias_step_mv pbias_step_mv

let track = v(vout) - 2*v(inp)
meas tran lag_max_mv min track from=2.8u to=6.7u
meas tran lead_max_mv max track from=2.8u to=6.7u
meas tran vout_ramp_end find v(vout) at=6.7u
meas tran vout_peak max v(vout) from=2.7u to=12u
let err = abs(v(vout) - 1.2)
meas tran t_last when err=12m cross=last from=2.8u to=12u
let settle_after_en_us = (t_last - 0.5u)*1e6
let overshoot_mv = (vout_peak - 1.2)*1e3
let lag_max_mv = -lag_max_mv*1e3
let lead_max_mv = lead_max_mv*1e3
print lag_max_mv lead_max_mv vout_ramp_end overshoot_mv settle_after_en_us
.endc
.end
