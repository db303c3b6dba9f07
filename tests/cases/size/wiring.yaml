# wiring.yaml  Two candidate arrays of the stubbed sizing, on round numbers
candidates:
- units: 16
  side_um: 9.08
  cref_units: 80
  area_um2: 21000.0
  sum_out_ff: 17.5
- units: 8
  side_um: 12.86
  cref_units: 40
  area_um2: 22600.0
  sum_out_ff: 11.9
