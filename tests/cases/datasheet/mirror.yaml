# ----------------------------------------------------------------------------
# mirror.yaml   specification of the datasheet tests' mirror cell
# ----------------------------------------------------------------------------

cell:  mirror_cell
block: fg_mirror_p
kit:   sky130

supply:
  vdd:        3.3
  vdd_range:  [3.0, 3.6]
  temp_range: [-40, 125]

devices:
  unit:     {device: pfet_g5v0d10v5, w: 8.0,  l: 8.0}
  cascode:  {device: pfet_g5v0d10v5, w: 2.5,  l: 1.25}
  tunnel:   {device: pfet_g5v0d10v5, w: 1.0,  l: 0.5}
  cin:      {device: cap_mim_m3_1,   w: 12.0, l: 12.0}
  switch_n: {device: nfet_g5v0d10v5, w: 1.0,  l: 0.5}
  switch_p: {device: pfet_g5v0d10v5, w: 1.0,  l: 0.5}

bias:
  vtun: 3.3
  vmid: 1.65

replicas:
  casp:   {device: pfet_g5v0d10v5, w: 2.5, l: 1.25, copies: 1,  current: 2.0e-6}
  v_meas: {device: pfet_g5v0d10v5, w: 3.0, l: 3.0,  copies: 10, current: 2.0e-6}
