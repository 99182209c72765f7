trimdac codes at ff_hot
.include build/models_ff.spice
.include cells/trimdac.spice
.temp 85
.option method=gear reltol=1e-4

* BIAS
IBIAS 0 NBIAS 1u
XBIAS NBIAS NBIAS 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CODE
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VTB4 TB4 0 3.3
VTB3 TB3 0 3.3
VTB2 TB2 0 3.3
VTB1 TB1 0 3.3
VTB0 TB0 0 3.3

* LOAD NODES
VS1A S1A 0 0.8
VS1B S1B 0 0.8

XDAC 0 T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S1A S1B NBIAS trimdac

.control
* Results are made before the first op so that they stay in the constant plot.
let vin = 3.3
let diff = vector(32)
let sum = vector(32)
let low = 0
let high = 0
let sink_v = 0

* CODE SWEEP
let code = 0
while code < 32
  let rest = code
  let bit = 4
  while bit >= 0
    let weight = 2^bit
    let state = floor(rest / weight)
    let rest = rest - state * weight
    let level = state * vin
    let inverse = (1 - state) * vin
    alter vt$&bit dc = $&level
    alter vtb$&bit dc = $&inverse
    let bit = bit - 1
  end
  op
  let diff[code] = i(vs1b) - i(vs1a)
  let sum[code] = -i(vs1a) - i(vs1b)
  let code = code + 1
end

* The LSB is one unit current, so a code step moves 2 LSB of I(S1A) - I(S1B).
let unit = (diff[31] - diff[0]) / 62
let step = diff[1,31] - diff[0,30]
let dnl = step / (2 * unit) - 1
let unit_na = unit * 1e9
let mid_code_lsb = diff[16] / unit
let dnl_max_steps = vecmax(abs(dnl))
let step_min_na = vecmin(step) * 1e9
let total_ua = mean(sum) * 1e6
let diff_na = diff * 1e9
print diff_na
echo "unit_na = $&unit_na"
echo "mid_code_lsb = $&mid_code_lsb"
echo "dnl_max_steps = $&dnl_max_steps"
echo "step_min_na = $&step_min_na"
echo "total_ua = $&total_ua"

* COMPLIANCE AT CODE 00000
let bit = 0
while bit <= 4
  alter vt$&bit dc = 0
  alter vtb$&bit dc = $&vin
  let bit = bit + 1
end
alter vs1b dc = 0.7
op
let low[0] = -i(vs1b)
let sink_v[0] = v(xdac.sink4)
alter vs1b dc = 0.9
op
let high[0] = -i(vs1b)
let s1b_0v7_ua = low * 1e6
let compliance_pct = 100 * (high - low) / high
echo "s1b_0v7_ua = $&s1b_0v7_ua"
echo "sink4_0v7_v = $&sink_v"
echo "compliance_pct = $&compliance_pct"
.endc
.end
