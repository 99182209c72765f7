output noise of the loop at 5 mA, 10 Hz to 1 MHz

* CORNER
.include build/models_tt.spice
.temp 27
.param vin=2.5

.include cells/bias.spice
.include cells/ea.spice
.include cells/fastpath.spice
.include cells/passfb.spice
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND INPUTS
VVIN VIN 0 dc {vin} ac 0
IBIAS 0 IBIAS dc 1u
VEN EN_H 0 dc {vin}
VCAL CAL_H 0 dc 0
VHOLD HOLD_H 0 dc 0
VREF VREF 0 dc 0.6
RREF VREF INP 1k noisy=0

* LOOP
XBIAS VIN 0 IBIAS EN_H CAL_H GATE NBIAS PBIAS NADAPT bias
XEA VIN 0 INP VFB S1A S1B GATE NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFP VIN 0 VOUT GATE NBIAS PBIAS NADAPT EN_H fastpath
XCWG GATE 0 cparasitic c=100f
XPFB VIN 0 GATE VOUT VFB passfb

* LOAD
ILOAD VOUT 0 dc 5m
CLOAD VOUT 0 1p

* GATE PROBE
* Unit AC current into the pass gate, used only for the transimpedance run.
IGATE 0 GATE dc 0 ac 0

.control
op
noise v(vout) vvin dec 20 10 1meg 1
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
setplot noise1
let density_1k_nv = onoise_spectrum[40]*1e9
let density_100k_nv = onoise_spectrum[80]*1e9
print frequency[40] density_1k_nv frequency[80] density_100k_nv

* A white 1 pA/rtHz at GATE, integrated over the same band.
alter @igate[acmag] = 1
ac dec 20 10 1meg
let zg2 = (1e-12*mag(v(vout)))^2
meas ac gate_ms integ zg2 from=10 to=1meg
let uvrms_per_pa_at_gate = sqrt(gate_ms)*1e6
print uvrms_per_pa_at_gate
.endc
.end
