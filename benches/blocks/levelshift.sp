* levelshift block: power-up hold, flips both ways, VDDD loss
.include ../../cells/levelshift.spice

.param vddd=1.2

* SUPPLIES AND INPUT
* VIN is up by 1 us, VDDD follows 20 us later and is lost again at 36 us.
* IN falls with VDDD as it would from a gate on that rail.
VIN vin 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 21u 0 22u {vddd} 36u {vddd} 36.1u 0)
VINPUT in_src 0 pwl(0 0 30u 0 30.0001u {vddd} 32u {vddd} 32.0001u 0 34u 0 34.0001u {vddd} 36u {vddd} 36.1u 0)
RINPUT in_src in 1k

XDUT vin 0 vddd in out outb levelshift

* LOADS
* One hv inverter and 20 fF of wire on each output, as inside core.
XLOADN1 load_out out 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADP1 load_out out vin vin sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOADN2 load_outb outb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADP2 load_outb outb vin vin sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWIRE1 out 0 cparasitic c=20f
XWIRE2 outb 0 cparasitic c=20f

.save v(vin) v(vddd) v(in) v(out) v(outb) i(vin) i(vddd)
.tran 10p 40u 0 5n

* VDDD ABSENT
.meas tran hold_out_mv max par('1e3*v(out)') from=0 to=22u
.meas tran outb_min_vddd_absent_v min v(outb) from=1u to=22u
.meas tran ivin_vddd_absent_na avg par('-1e9*i(vin)') from=15u to=20u

* STATIC LEVELS
.meas tran out_low_v find v(out) at=29.9u
.meas tran outb_high_v find v(outb) at=29.9u
.meas tran out_high_v find v(out) at=31.9u
.meas tran outb_low_v find v(outb) at=31.9u
.meas tran rail_error_mv param='1e3*max(max(out_low_v, outb_low_v), max(vdd - out_high_v, vdd - outb_high_v))'
.meas tran ivin_in_low_na avg par('-1e9*i(vin)') from=25u to=29.9u
.meas tran ivddd_in_low_na avg par('-1e9*i(vddd)') from=25u to=29.9u
.meas tran ivin_in_high_na avg par('-1e9*i(vin)') from=31u to=31.9u
.meas tran ivddd_in_high_na avg par('-1e9*i(vddd)') from=31u to=31.9u

* DELAYS
* Each edge is timed from IN at half VDDD to the output at half VIN.
.meas tran t_out_rise trig v(in) val={vddd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran t_outb_fall trig v(in) val={vddd/2} rise=1 targ v(outb) val={vdd/2} td=29u fall=1
.meas tran t_out_fall trig v(in) val={vddd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran t_outb_rise trig v(in) val={vddd/2} fall=1 targ v(outb) val={vdd/2} td=31u rise=1
.meas tran delay_ns param='1e9*max(max(t_out_rise, t_outb_fall), max(t_out_fall, t_outb_rise))'

* VDDD LOST WITH IN HIGH
.meas tran out_after_vddd_loss_v find v(out) at=40u
.meas tran t_vddd_loss trig v(vddd) val={vddd/2} fall=1 targ v(out) val={vdd/2} td=35u fall=1
.meas tran vddd_loss_ns param='1e9*t_vddd_loss'

.end
