# ----------------------------------------------------------------------------
# same_figure.limits.toml   two mismatch rows on one figure
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name      = "ratio_sigma"
figure    = "mismatch.ratio"
samples   = 40
statistic = "sigma/mean"
max       = 0.08

[[spec]]
name      = "ratio_sigma_tight"
figure    = "mismatch.ratio"
samples   = 40
statistic = "sigma/mean"
max       = 0.05
