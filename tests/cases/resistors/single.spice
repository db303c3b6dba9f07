* single   one straight rppd between two ports
.subckt single A B VSS
X0 A B VSS rppd l=20u w=1u
.ends single
