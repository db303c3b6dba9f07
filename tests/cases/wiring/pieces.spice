* pieces   Schematic of pieces.tcl
.subckt pieces SUM OUT b1
X1 SUM OUT cap_cmim w=9.075u l=9.075u
X2 SUM OUT cap_cmim w=9.075u l=9.075u
X3 SUM b1 cap_cmim w=9.075u l=9.075u
.ends pieces
