# ----------------------------------------------------------------------------
# crossings.limits.toml   limits of the small crossings configuration
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# ---------------------------------------------------------------- corners
[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27

# ---------------------------------------------------------------- rows
[[spec]]
name   = "floor"
figure = "lower.value"
min    = 1.0

[[spec]]
name   = "ceiling"
figure = "upper.value"
max    = 2.0
unit   = "%"

[[spec]]
name   = "band"
figure = "band.value"
min    = -1.0
max    = 1.0

[[spec]]
name    = "ceiling_bare"
figure  = "upper.bare"
max     = 10.0
unit    = "%"
stretch = true

[[spec]]
name      = "ratio_sigma"
figure    = "mismatch.ratio"
samples   = 40
statistic = "sigma/mean"
max       = 0.08

[[spec]]
name   = "area"
figure = "small_cell.area_um2"
max    = 600
unit   = "um2"
