* agnd   divider halves and filter resistor, each one straight rppd
.subckt agnd VDDA VSS AGND
X0 VDDA mid VSS rppd l=40u w=1u
X1 mid VSS VSS rppd l=40u w=1u
Rw0 mid mid__1 0.5
X2 mid__1 AGND VSS rppd l=100u w=1u
Cw0 AGND VSS 1e-15
.ends agnd
