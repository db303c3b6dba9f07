* stuck_integrator_ota.spice   OTA whose output is stuck, so no sensor base nulls it
.subckt ota VDDA VSS IBIAS INP INN OUT
Vstuck OUT   VSS   0.3
Rbias  IBIAS VSS   10k
.ends ota
