* single_pole_integrator_ota.spice   Behavioural OTA for checking the settle bench
.subckt ota VDDA VSS IBIAS INP INN OUT
Gpole  VSS   pole  INP   INN  10m
Rpole  pole  VSS   1meg
Cpole  pole  VSS   690p
Ebuf   OUT   VSS   pole  VSS  1
Rbias  IBIAS VSS   10k
.ends ota
