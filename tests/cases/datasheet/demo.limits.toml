# ----------------------------------------------------------------------------
# demo.limits.toml   locked rows and corners of the datasheet tests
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
name   = "slope"
figure = "transfer_p.slope"
min    = 0.9
max    = 1.1
about  = "slope of the pFET agent"

[[spec]]
name   = "slope_n"
figure = "transfer_n.slope"
min    = -2.0
max    = -0.5
about  = "slope of the nFET agent"

[[spec]]
name   = "drift"
figure = "output_p.drift_pct"
max    = 2.0
unit   = "%"

[[spec]]
name    = "drift_bare_n"
figure  = "output_n.drift_bare_pct"
max     = 20.0
unit    = "%"
stretch = true
about   = "agent without its cascode"

[[spec]]
name    = "drift_bare_p"
figure  = "output_p.drift_bare_pct"
max     = 20.0
unit    = "%"
stretch = true
about   = "agent without its cascode"

[[spec]]
name      = "ratio_sigma"
figure    = "mismatch.ratio_p"
samples   = 3
statistic = "sigma/mean"
max       = 0.08
about     = "spread of the pFET ratio"

[[spec]]
name   = "area"
figure = "demo_cell.area_um2"
max    = 600
unit   = "um2"
