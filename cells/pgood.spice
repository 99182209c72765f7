.subckt pgood VIN VSS VDDD VFB VREF EN_H PGOOD

* BEHAVIOURAL STAND-IN
* Stands in for the power-good leaf until its transistors replace it: PGOOD is VDDD while VFB
* is above 0.54 V, with no filter and no current from VIN or VDDD.
BPGOOD PGOOD VSS v = v(VDDD,VSS)*0.5*(1 + tanh((v(VFB,VSS) - 0.54)/5m))

.ends pgood
