# ----------------------------------------------------------------------------
# other_bench.limits.toml   samples taken of a bench other than mismatch
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name      = "gain_sigma"
figure    = "transfer.gain"
samples   = 40
statistic = "sigma/mean"
max       = 0.08
