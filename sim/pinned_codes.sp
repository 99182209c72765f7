* sialdo pinned trim codes: calibration balance, the trim search and every code in regulation, on one netlist and one mismatch draw
.include ../cells/sialdo.spice

.param vddd=1.2
.param iload=1m
.param tcode=16
.param calmode=0

* SUPPLIES
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VBSUP bsup 0 {vdd}

* REFERENCE AND BIAS
VREF vref_src 0 0.6
RREF vref_src vref 1k
CREF vref 0 1p
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p

* LOGIC PINNED
* calmode=1 holds CAL high with SSDONE low, as during the search; calmode=0 regulates.
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k
VCAL cal_src 0 {vddd*calmode}
RCAL cal_src cal 1k
VSS ss_src 0 {vddd*(1-calmode)}
RSS ss_src ssdone 1k
VT4 t4 0 {vddd*(floor(tcode/16)-2*floor(tcode/32))}
VT3 t3 0 {vddd*(floor(tcode/8)-2*floor(tcode/16))}
VT2 t2 0 {vddd*(floor(tcode/4)-2*floor(tcode/8))}
VT1 t1 0 {vddd*(floor(tcode/2)-2*floor(tcode/4))}
VT0 t0 0 {vddd*(tcode-2*floor(tcode/2))}

* TIA LOAD
VLOAD iset 0 {iload}
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

* STROBE
* One decision a trial, read from the comparator's latch after the pulse
VSTR strobe_src 0 pwl(0 0 5u 0 5.001u {vddd} 5.1u {vddd} 5.101u 0)
RSTR strobe_src strobe 1k

XDUT vin 0 vddd vref vout ibias high cal ssdone strobe t4 t3 t2 t1 t0 cmp vgood fault pgood slew sialdo

* Without a hint some codes at ss_cold land on the dead operating point.
.nodeset v(vout)=1.2 v(xdut.vfb)=0.6

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) v(cmp) v(vddd) v(xdut.s1a) v(xdut.s1b)

* SEARCH
* The search runs first, because vectors made after the first analysis do not outlive it.
* The same successive approximation as the sequencer, each trial from a settled start:
* a high CMP keeps the trial bit, and one code is added at the end.
alterparam calmode=1
let code = 16
let trial = 16
repeat 5
  alterparam tcode = $&code
  reset
  tran 20n 6u
  meas tran cmpv find v(cmp) at=5.8u
  meas tran half find v(vddd) at=5.8u
  if cmpv < 0.5*half
    let code = code - trial
  end
  if trial > 1
    let code = code + trial/2
  end
  let trial = trial/2
end
let sar_code = code
let applied_code = code + 1
if applied_code > 31
  let applied_code = 31
end
print sar_code applied_code

* CALIBRATION BALANCE
alterparam calmode=1
foreach k 12 13 14 15 16 17 18 19 20
  alterparam tcode=$k
  reset
  tran 20n 5u
  let ds = 1000*(v(xdut.s1b)-v(xdut.s1a))
  meas tran ds1b avg ds from=4u to=5u
  echo "cal_ds1b_mv_code$k = $&ds1b"
end

* EVERY CODE IN REGULATION
* The best code is read from these lines.
alterparam calmode=0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam tcode=$c
  reset
  tran 20n 8u
  meas tran vmean avg v(vout) from=6u to=8u
  let err_uv = 1e6*(vmean - 1.2)
  echo "reg_err_uv_code$c = $&err_uv"
end
.endc
.end
