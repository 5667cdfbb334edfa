# ----------------------------------------------------------------------------
# no_row.limits.toml   no row takes samples
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name      = "ratio_spread"
figure    = "mismatch.ratio"
statistic = "sigma/mean"
max       = 0.08
