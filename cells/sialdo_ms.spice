.include sialdo.spice

.subckt sialdo_ms VIN VSS VDDD VREF VOUT IBIAS EN CLK READY

* INPUT BRIDGES
* One threshold and no unknown band: a 0 to X to 1 input is two rising edges in the logic.
AIN [CLK EN VGOOD FAULT CMP PGOOD SLEW] [CLK_D EN_D VGOOD_D FAULT_D CMP_D PGOOD_D SLEW_D] sense
.model sense adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p

* SEQUENCER
ACTRL [CLK_D EN_D VGOOD_D FAULT_D CMP_D PGOOD_D SLEW_D] [READY_D STROBE_D CAL_D SS_D T4_D T3_D T2_D T1_D T0_D] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sialdo_ctrl"]

* OUTPUT BRIDGES
AOUT [READY_D STROBE_D CAL_D SS_D T4_D T3_D T2_D T1_D T0_D] [READY_L STROBE CAL SSDONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] drive
.model drive dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
XBRDY READY READY_L VDDD VSS sg13g2_buf_2

XANA VIN VSS VDDD VREF VOUT IBIAS EN CAL SSDONE STROBE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VGOOD FAULT PGOOD SLEW sialdo
.ends
