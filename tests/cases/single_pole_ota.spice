* single_pole_ota.spice   Behavioural OTA for checking the loop probe
.subckt ota VDDA VSS IBIAS INP INN OUT
Gm    VSS  OUT  INP  INN  1m
Ro    OUT  VSS  10meg
Co    OUT  VSS  1p
Rbias IBIAS VSS 10k
.ends ota
