# ----------------------------------------------------------------------------
# one_row.limits.toml   one mismatch row, in row 5
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27

# ---------------------------------------------------------------- row 1: transfer
[[spec]]
name   = "mirror_gain"
figure = "transfer.gain"
min    = 0.8
max    = 1.25

# ---------------------------------------------------------------- row 5: mismatch at 10 nA
[[spec]]
name      = "ratio_sigma"
figure    = "mismatch.ratio"
samples   = 40
statistic = "sigma/mean"
max       = 0.08
about     = "output/input current ratio at 10 nA"
