* chain   ra as a meander of three segments, rb as one segment with two bends
.subckt chain IN OUT VSS
Rw0 IN IN__p0 0.25
X0 IN__p0 m1 VSS rppd l=200u w=0.5u
X1 m1 m2 VSS rppd
+ l=0.2m w=0.5u
Rw1 m2 m3 0.5
X2 m3 mid VSS rppd l=200u w=0.5u
X3 mid OUT VSS rppd l=14.155u w=1u b=2
X4 OUT mid VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.3p ps=2.2u w=1.5u l=0.13u pre_layout=0
Cw0 m1 VSS 1.2e-15
Cw1 m2 OUT 3e-17 $ across the meander
Cw2 mid VSS 4e-15
Rfloat0 m3 0 1e15
.ends chain
