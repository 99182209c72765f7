* REGULATING
* CAL low, SSDONE high and trim at 10000, with VIN as the logic supply
.subckt sialdo_model VIN VSS VREF VOUT
N1 VIN VSS VREF VFB VOUT VFB GATE GATE VIN VSS VIN VIN VSS VSS VSS VSS CMP sialdo_fit
.ends sialdo_model

* DRIVEN BY THE SEQUENCER
.subckt sialdo_model_cal VIN VSS VDDD VREF VOUT CAL SSDONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
N1 VIN VSS VREF VFB VOUT VFB GATE GATE VDDD CAL SSDONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP sialdo_fit
.ends sialdo_model_cal
