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

* LIGHT LOAD
IBIASL bsup ibias_l 1u
CIBIASL ibias_l 0 1p
XCOREL vin 0 vddd vref vfb_l vout_l gate_l ibias_l s1a_l s1b_l high low high high low low low low core
VPROBEL gpass_l gate_l dc 0 ac 1
IPROBEL 0 gpass_l dc 0 ac 0
XPASSL vin 0 gpass_l vout_l vfb_l passfb
ILOADL vout_l 0 100u
CLOADL vout_l 0 2p

* HEAVY LOAD
IBIASH bsup ibias_h 1u
CIBIASH ibias_h 0 1p
XCOREH vin 0 vddd vref vfb_h vout_h gate_h ibias_h s1a_h s1b_h high low high high low low low low core
VPROBEH gpass_h gate_h dc 0 ac 1
IPROBEH 0 gpass_h dc 0 ac 0
XPASSH vin 0 gpass_h vout_h vfb_h passfb
ILOADH vout_h 0 5m
CLOADH vout_h 0 2p

.option method=gear reltol=1e-4
.control
save v(gpass_l) v(gpass_h) i(vprobel) i(vprobeh) v(vout_l) v(vout_h)
op
print v(vout_l) v(vout_h)
ac dec 40 10 1g
wrdata loop_v.txt i(vprobel) v(gpass_l) i(vprobeh) v(gpass_h)
alter vprobel acmag=0
alter vprobeh acmag=0
alter iprobel acmag=1
alter iprobeh acmag=1
ac dec 40 10 1g
wrdata loop_i.txt i(vprobel) v(gpass_l) i(vprobeh) v(gpass_h)
.endc
.end
