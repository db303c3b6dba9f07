* switches   SUM with no MIM: a reset switch whose far side reaches OUT through Rr
.subckt switches SUM OUT r0 rst0 VSS
X0 SUM rst0 r0 VSS sg13_lv_nmos ad=0.7p pd=4.5u as=0.7p ps=4.5u w=3.72u l=0.13u pre_layout=0
X1 r0 OUT VSS rppd l=28.54u w=0.5u
Cw0 SUM r0 1.5e-15
Cw1 SUM OUT 2e-18
Cw2 SUM VSS 4.4e-15
Cw3 SUM rst0 3.5e-16
Cw4 r0 OUT 2e-16
.ends switches
