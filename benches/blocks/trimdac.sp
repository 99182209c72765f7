* trimdac codes inside loopcore: code steps, LSB and the fractional unit
.include ../../cells/loopcore.spice
.include ../../cells/bias.spice

* SUPPLY AND BIAS
VIN vin 0 {vdd}
IBIAS vin ibias 1u

* LOGIC
* Each control line is VIN times a 0 or 1 level, so the control section can set a code
* without knowing VIN. HOLD_H follows CAL_H, as it does with EN high.
VEN en_level 0 1
VCAL cal_level 0 1
VC4 c4 0 1
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
BEN en_h 0 v=v(vin)*v(en_level)
BCAL cal_h 0 v=v(vin)*v(cal_level)
BHOLD hold_h 0 v=v(vin)*v(cal_level)
BT4 t4 0 v=v(vin)*v(c4)
BT3 t3 0 v=v(vin)*v(c3)
BT2 t2 0 v=v(vin)*v(c2)
BT1 t1 0 v=v(vin)*v(c1)
BT0 t0 0 v=v(vin)*v(c0)
BTB4 tb4 0 v=v(vin)*(1-v(c4))
BTB3 tb3 0 v=v(vin)*(1-v(c3))
BTB2 tb2 0 v=v(vin)*(1-v(c2))
BTB1 tb1 0 v=v(vin)*(1-v(c1))
BTB0 tb0 0 v=v(vin)*(1-v(c0))

* HELD NODES
* The inputs sit at VREF, GATE at VIN as in calibration, and VOUT at its target.
* S1A and S1B are held at one level, found below, so the first stage's currents
* do not move with the code and every code step is the DAC's alone.
VINP inp 0 0.6
VINN inn 0 0.6
VGATE gate vin 0
VVOUT vout 0 1.2
VS1A s1a 0 0.8
VS1B s1b 0 0.8

XBIAS vin 0 ibias en_h cal_h gate nbias pbias nadapt bias
XDUT vin 0 inp inn vout gate s1a s1b nbias pbias nadapt cal_h hold_h en_h
+ t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 loopcore

.control
* Vectors are made before the first op so that they stay in the constant plot.
let diff = vector(32)
let low = 0.3
let high = 1.5
let level = 0.8
let diff_cal = 0
let diff_run = 0
let pass = 0
let code = 0
let rest = 0
let bit = 0
let weight = 0
let state = 0
let s1_balance_v = 0

* BALANCE LEVEL
* With CAL_H high and code 10000, bisect for the level at which the mirror diode
* on S1A takes exactly the current that reaches it, as when the comparator decides.
while pass < 24
  let level = (low + high) / 2
  alter vs1a dc = $&level
  alter vs1b dc = $&level
  op
  if i(vs1a) > 0
    let low = level
  else
    let high = level
  end
  let pass = pass + 1
end
alter vs1a dc = $&level
alter vs1b dc = $&level
op
let diff_cal = i(vs1b) - i(vs1a)
let s1_balance_v = level
echo "s1_balance_v = $&s1_balance_v"

* CODE SWEEP
alter vcal dc = 0
while code < 32
  let rest = code
  let bit = 4
  while bit >= 0
    let weight = 2^bit
    let state = floor(rest / weight)
    let rest = rest - state * weight
    alter vc$&bit dc = $&state
    let bit = bit - 1
  end
  op
  let diff[code] = i(vs1b) - i(vs1a)
  let code = code + 1
end
let diff_run = diff[16]

* FIGURES
* A code step moves one unit from S1B to S1A, so I(S1A) - I(S1B) moves by two units.
* Steps are printed as half that change, one LSB each.
let step = (diff[1,31] - diff[0,30]) / 2
let lsb = (diff[31] - diff[0]) / 62
let lsb_na = lsb * 1e9
let step_min_na = vecmin(step) * 1e9
let step_max_na = vecmax(step) * 1e9
let dnl_max_lsb = vecmax(abs(step / lsb - 1))
let fraction_code = (diff_run - diff_cal) / (2 * lsb)
let span_ua = (diff[31] - diff[0]) * 1e6
echo "lsb_na = $&lsb_na"
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "fraction_code = $&fraction_code"
echo "span_ua = $&span_ua"
.endc
.end
