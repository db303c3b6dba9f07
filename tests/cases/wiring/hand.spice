* hand   SUM in pieces over two cf0 units, a b1 pair, a cref unit and a dummy
.subckt hand SUM OUT b1 refdrv VSS
X0 SUM__p0 OUT cap_cmim l=9.075u w=9.075u
X1 SUM__p1 OUT__q0 cap_cmim l=9.075u w=9.075u
X2 SUM b1 cap_cmim l=9.075u w=9.075u m=2
X3 SUM refdrv cap_cmim l=9.075u w=9.075u
X4 VSS VSS cap_cmim l=9.075u w=9.075u
X5 b1 sel1 OUT VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.3p ps=2.2u w=1.5u l=0.13u pre_layout=0
Rw0 SUM SUM__p0 0.25
Rw1 SUM__p0 SUM__p1 0.5
Rw2 OUT OUT__q0 0.3
Cw0 OUT SUM__p1 2.5e-15
Cw1 OUT__q0 SUM__p0 1.25e-15
Cw2 SUM b1 7.5e-16
Cw3 SUM__p1 VSS 3e-15
Cw4 SUM float7 2e-16
Cw5 OUT VSS 1e-14
Cw6 b1 refdrv 4e-16
Rfloat0 float7 0 1e15
.ends hand
