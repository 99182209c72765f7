loop gain of the regulation loop by Tian injection at the pass gate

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
VVIN VIN 0 dc {vin}
IBIAS 0 IBIAS dc 1u
VEN EN_H 0 dc {vin}
VCAL CAL_H 0 dc 0
VHOLD HOLD_H 0 dc 0
VREF VREF 0 dc 0.6
RREF VREF INP 1k

* LOOP
* GATEY is the driving side of the pass gate and GATEX the pass device side.
XBIAS VIN 0 IBIAS EN_H CAL_H GATEY NBIAS PBIAS NADAPT bias
XEA VIN 0 INP VFB S1A S1B GATEY NBIAS PBIAS NADAPT CAL_H HOLD_H ea
XFP VIN 0 VOUT GATEY NBIAS PBIAS NADAPT EN_H fastpath
VI GATEX GATEY dc 0 ac 1
II 0 GATEX dc 0 ac 0
XCWG GATEX 0 cparasitic c=100f
XPFB VIN 0 GATEX VOUT VFB passfb

* LOAD
ILOAD VOUT 0 dc 0.1m
CLOAD VOUT 0 1p

.control
foreach load 0.1 0.3 1 2 5
  let iload = $load*1e-3
  alter @iload[dc] = iload
  op
  echo vout_il$load = $&v(vout)

  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 40 100 1g
  set first = $curplot
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 40 100 1g

  let a1 = {$first}.i(vi)
  let b1 = {$first}.v(gatex)
  let a2 = i(vi)
  let b2 = v(gatex)
  let t = -1/(1 - 1/(2*(a1*b2 - b1*a2) + b1 + a2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph when tdb=0 fall=last
  meas ac gdb find tdb when tph=-180 cross=last
  meas ac t100k find tdb at=100e3
  let pm = 180 + phc
  let gm = -gdb
  let fcm = fc/1e6
  echo pm_deg_il$load = $&pm
  echo crossover_mhz_il$load = $&fcm
  echo gain_margin_db_il$load = $&gm
  echo t_100k_db_il$load = $&t100k
end
.endc
.end
