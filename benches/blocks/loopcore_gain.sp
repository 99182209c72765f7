loopcore error amplifier gain from INP and INN to GATE
.include ../../cells/loopcore.spice

* SUPPLY
VIN VIN 0 dc {vdd}

* BIASES FROM IDEAL SOURCES
* Each line has its diode at the unit density of the bias block, NADAPT at 1 mA load.
INB 0 NBIAS dc 1u
XMNB NBIAS NBIAS 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPB PBIAS 0 dc 1u
XMPB PBIAS PBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
INA 0 NADAPT dc 5u
XMNA NADAPT NADAPT 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CONTROLS
* Enabled and regulating, with the trim DAC at mid code.
VEN EN_H 0 dc {vdd}
VCAL CAL_H 0 dc 0
VHOLD HOLD_H 0 dc 0
VT4 T4 0 dc {vdd}
VT3 T3 0 dc 0
VT2 T2 0 dc 0
VT1 T1 0 dc 0
VT0 T0 0 dc 0
VTB4 TB4 0 dc 0
VTB3 TB3 0 dc {vdd}
VTB2 TB2 0 dc {vdd}
VTB1 TB1 0 dc {vdd}
VTB0 TB0 0 dc {vdd}

* OUTPUTS
VOUT VOUT 0 dc 1.2
CGATE GATE 0 2p

* INPUTS WITH A DC SERVO
* The servo holds GATE 1 V below VIN through a filter far below 1 Hz, so the AC run sees the open loop.
VINP INP 0 dc 0.6 ac 0.5
BERR ERR 0 v = v(GATE) - ({vdd} - 1)
RSERVO ERR ERRF 1e12
CSERVO ERRF 0 1
BINN INNS 0 v = 0.6 - v(ERRF)
VACN INN INNS dc 0 ac 0.5 180

XDUT VIN 0 INP INN VOUT GATE S1A S1B NBIAS PBIAS NADAPT CAL_H HOLD_H EN_H
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 loopcore

.control
save v(GATE) v(INN) v(S1A) v(S1B)
op
let offset = 1000*(v(INN) - 0.6)
let balance = 1000*(v(S1A) - v(S1B))
echo input_offset_mv = $&offset
echo s1_balance_mv = $&balance
ac dec 20 10 100meg
let gain = db(v(GATE))
meas ac dc_gain_db find gain at=10
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz/1e6
echo ugf_mhz = $&ugf_mhz
.endc
.end
