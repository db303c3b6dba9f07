* ideal_reset_integrator.spice   Noiseless ideal amplifier with Rr across Cf
* The far plates are ideal sources, so Rr is the only noise source.
.subckt integrator VDDA VDDD VSS VEXC IBIAS CLK CFSEL1 CFSEL0 EXC SUM OUT AGND
Eamp    OUT     VSS  AGND  SUM  1e6
Vmid    mid     VSS  0.6
Ragnd   AGND    mid  1k noisy=0
Rbias   IBIAS   VSS  10k noisy=0
Rr      OUT     SUM  323k
Cf0     SUM     OUT  2p
Vexc    EXC     VSS  0
Cref    SUM     refdrv  10p
Vref    refdrv  VSS  1.2
C1      SUM     b1   2p
C2      SUM     b2   2p
C3      SUM     b3   2p
Vb1     b1      VSS  0
Vb2     b2      VSS  0
Vb3     b3      VSS  0
.ends integrator
