# annotation_stand_in.yaml  Test fixture: worst_load's annotation with a digest that
# matches no OTA, for sizing the profiles whose cells are not drawn. Copied from the
# generated designs/worst_load/annotation.yaml; the couplings are worst_load's.
ota:
  digest: '0000000000000000'
  gain:
    tt:
      loop_dc_gain_db: 74.5476
      swing_gain_min_db: 71.6566
      least_db: 71.6566
      slope_db: 73.8818
      equation_db: 76.11
    ss_hot:
      loop_dc_gain_db: 73.3357
      swing_gain_min_db: 70.1987
      least_db: 70.1987
      slope_db: 72.4886
      equation_db: 75.433
    ff_cold:
      loop_dc_gain_db: 75.3884
      swing_gain_min_db: 72.5227
      least_db: 72.5227
      slope_db: 74.7742
      equation_db: 76.626
    ff_hot_low:
      loop_dc_gain_db: 69.8152
      swing_gain_min_db: 65.5382
      least_db: 65.5382
      slope_db: 68.4513
couplings:
  switches:
    sum_net: SUM
    sum_out_ff: 4.2579
    sum_other_ff: 7.8522
    netlist: build/extracted/switches.spice
  ota:
    sum_net: INN
    sum_out_ff: 0.0
    sum_other_ff: 8.5983
    netlist: build/extracted/ota.spice
