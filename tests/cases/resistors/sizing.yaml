kit: ihp-sg13g2
cell: single
ports: [A, B, VSS]
devices: []
capacitors: []
resistors:
  - {name: rs, model: rppd, p: A, n: B, b: VSS, w: 1.0, l: 20.0}
top:
  cell: top
  ports: [IN, OUT, VSS]
parts:
  chain:
    cell: chain
    ports: [IN, OUT, VSS]
    devices:
      - {name: mn, model: sg13_lv_nmos, d: OUT, g: mid, s: VSS, b: VSS, w: 1.5, l: 0.13, ng: 1}
    capacitors: []
    resistors:
      - {name: ra, model: rppd, p: IN, n: mid, b: VSS, w: 0.5, l: 600.0}
      - {name: rb, model: rppd, p: mid, n: OUT, b: VSS, w: 1.0, l: 45.0}
  bare:
    cell: bare
    ports: [IN, OUT, VSS]
    devices:
      - {name: mn, model: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 1.5, l: 0.13, ng: 1}
    capacitors: []
    resistors: []
  agnd:
    cell: agnd
    ports: [VDDA, VSS, AGND]
    devices: []
    capacitors: []
    resistors:
      - {name: rtop, model: rppd, p: VDDA, n: mid, b: VSS, w: 1.0, l: 40.0}
      - {name: rbottom, model: rppd, p: mid, n: VSS, b: VSS, w: 1.0, l: 40.0}
      - {name: rfilter, model: rppd, p: mid, n: AGND, b: VSS, w: 1.0, l: 100.0}
predicted:
  agnd_shift_mv: {value: 1.0, unit: mV, equation: Ig(INP) * (R_filter + R_divider/2)}
