# ----------------------------------------------------------------------------
# demo.yaml   specification of the datasheet tests' cell
# ----------------------------------------------------------------------------

cell: demo_cell
block: fg_bias_cell
kit:  sky130

supply:
  vdd:        3.3
  vdd_range:  [3.0, 3.6]
  temp_range: [-40, 125]

devices:
  programmer: {device: pfet_g5v0d10v5, w: 5.75, l: 6.25}
  agent_p:    {device: pfet_g5v0d10v5, w: 6.25, l: 4.0}
  cascode_p:  {device: pfet_g5v0d10v5, w: 2.5,  l: 1.25}
  agent_n:    {device: nfet_g5v0d10v5, w: 3.5,  l: 9.25}
  cascode_n:  {device: nfet_g5v0d10v5, w: 2.75, l: 2.75}
  tunnel:     {device: pfet_g5v0d10v5, w: 1.0,  l: 0.5}
  cin:        {device: cap_mim_m3_1,   w: 12.0, l: 12.0}

bias:
  crossover_current: 10.0e-9
  vtun:              3.3
  vg:                1.65

replicas:
  casp:   {device: pfet_g5v0d10v5, w: 2.5,  l: 1.25, copies: 1,  current: 2.0e-6}
  casn:   {device: nfet_g5v0d10v5, w: 2.75, l: 2.75, copies: 1,  current: 2.0e-6}
  v_meas: {device: pfet_g5v0d10v5, w: 3.0,  l: 3.0,  copies: 10, current: 1.0e-6}
