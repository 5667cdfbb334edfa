# tunnelling device that the kit does not have
cell: fg_bias_cell
kit: sky130
supply:
  vdd: 3.3
  vdd_range:
  - 3.0
  - 3.6
  temp_range:
  - -40
  - 125
devices:
  programmer:
    device: pfet_g5v0d10v5
    w: 6.0
    l: 6.0
  agent_p:
    device: pfet_g5v0d10v5
    w: 6.0
    l: 6.0
  cascode_p:
    device: pfet_g5v0d10v5
    w: 3.0
    l: 3.0
  agent_n:
    device: nfet_g5v0d10v5
    w: 5.0
    l: 5.0
  cascode_n:
    device: nfet_g5v0d10v5
    w: 2.0
    l: 2.0
  tunnel:
    device: pfet_nodevice
    w: 1.0
    l: 0.5
  cin:
    device: cap_mim_m3_1
    w: 14.0
    l: 14.0
bias:
  crossover_current: 1.0e-08
  vtun: 3.3
  vg: 1.65
replicas:
  casp:
    device: pfet_g5v0d10v5
    w: 3.0
    l: 3.0
    copies: 1
    current: 2.0e-06
  casn:
    device: nfet_g5v0d10v5
    w: 2.0
    l: 2.0
    copies: 1
    current: 2.0e-06
  v_meas:
    device: pfet_g5v0d10v5
    w: 3.0
    l: 3.0
    copies: 10
    current: 1.0e-06
