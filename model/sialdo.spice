.subckt sialdo_model VIN VSS VREF VOUT
N1 VIN VSS VREF VFB VOUT VFB GATE GATE sialdo_fit
.ends sialdo_model
