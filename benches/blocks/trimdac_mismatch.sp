trimdac mismatch at tt, seeds 1 to 10
.include build/models_tt_mismatch.spice
.include cells/trimdac.spice
.temp 27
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
VTB4 TB4 0 2.5
VTB3 TB3 0 2.5
VTB2 TB2 0 2.5
VTB1 TB1 0 2.5
VTB0 TB0 0 2.5

* SUPPLY AND CAL
* CAL_H low, as in regulation, so the fractional unit adds to S1A
VVIN VIN 0 2.5
VCAL CAL_H 0 0

* LOAD NODES
VS1A S1A 0 0.8
VS1B S1B 0 0.8

XDAC VIN 0 T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S1A S1B NBIAS CAL_H trimdac

.control
* Results are made before the first op so that they stay in the constant plot.
let vin = 2.5
let diff = vector(32)
let units = vector(10)
let full_scales = vector(10)
let first_steps = vector(10)
let msb_steps = vector(10)
let dnl_worst = vector(10)
let mid_codes = vector(10)
let run = 0

* SEEDS
* The parse at load time draws from an unseeded generator and is never
* simulated. setseed N followed by mc_source gives the same devices as
* .option seed=N in a deck of its own, one parse per seed.
foreach seed 1 2 3 4 5 6 7 8 9 10
  setseed $seed
  mc_source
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
    let code = code + 1
  end
  let unit = (diff[31] - diff[0]) / 62
  let step = diff[1,31] - diff[0,30]
  let dnl = step / (2 * unit) - 1
  let units[run] = unit * 1e9
  let full_scales[run] = (diff[31] - diff[0]) * 1e6
  let first_steps[run] = step[0] / (2 * unit)
  let msb_steps[run] = step[15] / (2 * unit)
  let dnl_worst[run] = vecmax(abs(dnl))
  let mid_codes[run] = diff[16] / unit
  let run = run + 1
end

* FIGURES
* Step sizes are in code steps (2 LSB of I(S1A) - I(S1B)), mid code in LSB.
print units full_scales first_steps msb_steps dnl_worst mid_codes
let unit_mean_na = mean(units)
let unit_sigma_pct = 100 * sqrt(mean((units - unit_mean_na)^2)) / unit_mean_na
let full_scale_mean_ua = mean(full_scales)
let full_scale_sigma_pct = 100 * sqrt(mean((full_scales - full_scale_mean_ua)^2)) / full_scale_mean_ua
let first_step_sigma = sqrt(mean((first_steps - mean(first_steps))^2))
let msb_step_sigma = sqrt(mean((msb_steps - mean(msb_steps))^2))
let dnl_max_steps = vecmax(dnl_worst)
let mid_code_min_lsb = vecmin(mid_codes)
let mid_code_max_lsb = vecmax(mid_codes)
echo "unit_mean_na = $&unit_mean_na"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "full_scale_mean_ua = $&full_scale_mean_ua"
echo "full_scale_sigma_pct = $&full_scale_sigma_pct"
echo "first_step_sigma = $&first_step_sigma"
echo "msb_step_sigma = $&msb_step_sigma"
echo "dnl_max_steps = $&dnl_max_steps"
echo "mid_code_min_lsb = $&mid_code_min_lsb"
echo "mid_code_max_lsb = $&mid_code_max_lsb"
.endc
.end
