* Operating-point hints for a bench that starts sialdo (as XDUT) in regulation:
* EN high, CAL low, SSDONE high and trim code 16 from the outset.
* At ff, -20 C and 1.8 V, with VIN under 100 mV above the lock-out's rising edge, ngspice
* finds no operating point without them: gmin and source stepping and the transient
* operating point all fail (doc/notes/supply-crossings.md). A hint only seeds Newton's first
* iterations, so a dead regulator still shows in the VOUT error that each bench prints.

* lock-out: VGOOD_H high, its fault lines low, its fall filter charged, its dip detector quiet, FAULT low and SLEW low
.nodeset v(xdut.xcore.xuvlo.good)={vdd} v(xdut.xcore.xuvlo.norm)={vdd} v(xdut.xcore.xuvlo.norm0)={vdd}
.nodeset v(xdut.xcore.xuvlo.lowvin)=0 v(xdut.xcore.xuvlo.lowref)=0 v(xdut.xcore.xuvlo.trip)=0
.nodeset v(xdut.xcore.xuvlo.delay)={vdd} v(xdut.xcore.xuvlo.late)=0 v(xdut.xcore.xuvlo.sn)=0 v(xdut.xcore.xuvlo.sp)=0
.nodeset v(xdut.xcore.xuvlo.held)={vdd} v(xdut.xcore.xuvlo.vgoodb_h)=0 v(xdut.xcore.vgood_h)={vdd}
.nodeset v(xdut.xcore.xuvlo.fgood)={vddd} v(xdut.xcore.xuvlo.stretch)=0 v(xdut.xcore.xuvlo.faultb)={vddd} v(xdut.xcore.xuvlo.fdet)={vddd}
.nodeset v(xdut.xcore.xuvlo.slx)={vddd}

* enable, calibration and soft-start lines after the level shifters
.nodeset v(xdut.xcore.en_h)={vdd} v(xdut.xcore.enb_h)=0 v(xdut.xcore.enls_h)={vdd} v(xdut.xcore.enlsb_h)=0 v(xdut.xcore.enm_h)=0
.nodeset v(xdut.xcore.cal_h)=0 v(xdut.xcore.calb_h)={vdd} v(xdut.xcore.hold_h)=0 v(xdut.xcore.holdb_h)={vdd} v(xdut.xcore.holdm_h)={vdd}
.nodeset v(xdut.xcore.ssdone_h)={vdd} v(xdut.xcore.ssdoneb_h)=0

* bias: the precharge helpers are off with CAL low, which leaves their nodes on leakage alone
.nodeset v(xdut.xcore.xbias.hp)={vdd-0.25} v(xdut.xcore.xbias.hp1)=0 v(xdut.xcore.xbias.hn1)={vdd} v(xdut.xcore.xbias.hn)=0
.nodeset v(xdut.xcore.xbias.calb)={vdd} v(xdut.xcore.xbias.enb)=0 v(xdut.xcore.xbias.nf1)=0.7
.nodeset v(xdut.xcore.xbias.pbr)={vdd-0.8} v(xdut.xcore.xbias.pf1)={vdd-0.8} v(xdut.xcore.xbias.pg1)={vdd-0.85}
.nodeset v(xdut.xcore.xbias.dly)=0 v(xdut.xcore.xbias.rd1)=0 v(xdut.xcore.xbias.rd2)=0 v(xdut.xcore.xbias.dlyb)={vdd} v(xdut.xcore.xbias.late)=0
.nodeset v(xdut.xcore.xbias.preb)={vdd} v(xdut.xcore.xbias.pre)=0 v(xdut.xcore.xbias.fineb)={vdd} v(xdut.xcore.xbias.fine)=0

* refsel: INP on VREF, the soft-start follower off with its tail held at VSS
.nodeset v(xdut.xcore.xref.calb)={vdd} v(xdut.xcore.xref.holdref)={vdd} v(xdut.xcore.xref.normid)={vdd}
.nodeset v(xdut.xcore.xref.ramp)=0 v(xdut.xcore.xref.ramplate)=0 v(xdut.xcore.xref.soft)=0.6
.nodeset v(xdut.xcore.xref.tail)=0 v(xdut.xcore.xref.tailsw)={vdd} v(xdut.xcore.xref.mir)=0

* loop in regulation
.nodeset v(xdut.xcore.pbias)={vdd-0.8} v(xdut.xcore.nbias)=0.7 v(xdut.xcore.inp)=0.6 v(xdut.xcore.inn)=0.6 v(vout)=1.2
