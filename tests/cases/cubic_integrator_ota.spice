* cubic_integrator_ota.spice   Behavioural OTA with a third-order term, for the transfer bench
.subckt ota VDDA VSS IBIAS INP INN OUT gain=1e4 cubic=1.5e-3
* The input that OUT - INP = x needs is x/gain + cubic x^3. Gpole and Gneed
* drive the pole node with the difference between the input and that need,
* so that the high-gain loop around Bneed meets it at DC, with a GBW of
* gm/(2 pi Cpole).
Bneed  need  VSS   v = v(OUT,INP)/{gain} + {cubic}*v(OUT,INP)*v(OUT,INP)*v(OUT,INP)
Gpole  VSS   pole  INP   INN  1m
Gneed  pole  VSS   need  VSS  1m
Rpole  pole  VSS   100g
Cpole  pole  VSS   16p
Ebuf   OUT   VSS   pole  VSS  1
Rbias  IBIAS VSS   10k
.ends ota
