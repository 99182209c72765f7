* sialdo loop gain by Tian's injection at the pass gate, 0.1 and 5 mA
.include ../cells/core.spice
.include ../cells/passfb.spice

.param vddd=1.2

* SUPPLIES
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VBSUP bsup 0 {vdd}

* REFERENCE
VREF vref_src 0 0.6
RREF vref_src vref 1k
CREF vref 0 1p

* LOGIC PINNED
VHIGH high_src 0 {vddd}
RHIGH high_src high 1k
VLOW low_src 0 0
RLOW low_src low 1k

* LOOP
* the probe breaks GATE between the core, which drives it, and the pass device
IBIAS bsup ibias 1u
CIBIAS ibias 0 1p
* The core sits in a wrapper instanced as XDUT, so that the regulated-state hints of
* benches/regulated_hints.spice reach its nodes under the same names as in sialdo (xdut.xcore).
.subckt coredut vin vss vddd vref vfb vout gate ibias s1a s1b high low vgood
XCORE vin vss vddd vref vfb vout gate ibias s1a s1b high low high high low low low low vgood fault pgood slew core
.ends coredut
XDUT vin 0 vddd vref vfb vout gate ibias s1a s1b high low vgood coredut
VPROBE gpass gate dc 0 ac 1
IPROBE 0 gpass dc 0 ac 0
XPASS vin 0 gpass vout vfb passfb

* TIA LOAD
* The TIA draws its current only once its supply is up, so the sink fades below 0.2 V.
VLOAD iset 0 100u
BLOAD vout 0 i=v(iset)*tanh(v(vout)/0.1)
CLOAD vout 0 2p

* OPERATING POINT
* Without a hint the 1 mA and heavier points at ss_cold fall back to a transient operating point
* that ends with VOUT at 0 V, and ff at -20 C and 1.8 V finds none without the whole regulated state.
.nodeset v(vfb)=0.6 v(gate)={vdd-0.95} v(gpass)={vdd-0.95} v(s1a)=0.73 v(s1b)=0.95
.include ../benches/regulated_hints.spice

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(gpass) i(vprobe) v(vout)

* 0.1 mA
alter vload dc=100u
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
wrdata loop_light_v.txt i(vprobe) v(gpass)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_light_i.txt i(vprobe) v(gpass)
op
let vout_light_err_mv = 1000*abs(v(vout) - 1.2)
print vout_light_err_mv

* 0.3 mA
alter vload dc=300u
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
wrdata loop_0m3_v.txt i(vprobe) v(gpass)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_0m3_i.txt i(vprobe) v(gpass)

* 1 mA
alter vload dc=1m
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
wrdata loop_1m_v.txt i(vprobe) v(gpass)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_1m_i.txt i(vprobe) v(gpass)

* 2 mA
alter vload dc=2m
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
wrdata loop_2m_v.txt i(vprobe) v(gpass)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_2m_i.txt i(vprobe) v(gpass)

* 5 mA
alter vload dc=5m
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
wrdata loop_heavy_v.txt i(vprobe) v(gpass)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_heavy_i.txt i(vprobe) v(gpass)
op
let vout_heavy_err_mv = 1000*abs(v(vout) - 1.2)
print vout_heavy_err_mv

.endc
.end
