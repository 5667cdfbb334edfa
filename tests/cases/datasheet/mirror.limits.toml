# ----------------------------------------------------------------------------
# mirror.limits.toml   locked rows and corners of the mirror datasheet test
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# ---------------------------------------------------------------- corners
[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 3.3
temp    = 125

# ---------------------------------------------------------------- rows
[[spec]]
name   = "mirror_slope"
figure = "transfer.slope"
min    = 0.9
max    = 1.1
about  = "slope of the mirror"

[[spec]]
name   = "output_drift"
figure = "output.drift_pct"
max    = 2.0
unit   = "%"

[[spec]]
name   = "cin_ratio"
figure = "coupling.cin_ratio"
min    = 0.5

[[spec]]
name      = "ratio_sigma"
figure    = "mismatch.ratio"
samples   = 3
statistic = "sigma/mean"
max       = 0.08
about     = "spread of the mirror ratio"

[[spec]]
name   = "area"
figure = "mirror_cell.area_um2"
max    = 600
unit   = "um2"
