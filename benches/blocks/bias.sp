* bias block: PBIAS and NBIAS at READY against their levels 100 us later
.include ../../cells/bias.spice

.param gate_vsg=0.9

* SUPPLIES
VIN vin 0 {vdd}
VBSUP bsup 0 {vdd}

* BIAS INPUT
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p

* PASS GATE
* GATE sits near its level in regulation at 1 mA, so the load replica draws its usual NADAPT.
VGATE gate 0 {vdd-gate_vsg}

* SEQUENCE
* EN at 1 us, CAL_H high from 1.3 to 10.3 us and READY at 16.3 us, the sequencer's timing
* with a 30-clock bias phase.
VEN en_h 0 pwl(0 0 1u 0 1.005u {vdd})
VCAL cal_h 0 pwl(0 0 1.3u 0 1.305u {vdd} 10.3u {vdd} 10.305u 0)

XDUT vin 0 ibias en_h cal_h gate nbias pbias nadapt bias

.save v(pbias) v(nbias)
.tran 50n 116.5u

.meas tran pbias_ready find v(pbias) at=16.3u
.meas tran pbias_late find v(pbias) at=116.3u
.meas tran nbias_ready find v(nbias) at=16.3u
.meas tran nbias_late find v(nbias) at=116.3u
.meas tran settled_pbias_mv param='1e3*abs(pbias_ready - pbias_late)'
.meas tran settled_nbias_mv param='1e3*abs(nbias_ready - nbias_late)'

.end
