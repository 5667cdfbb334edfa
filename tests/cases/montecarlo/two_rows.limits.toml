# ----------------------------------------------------------------------------
# two_rows.limits.toml   two mismatch rows, no row headings
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name      = "nfet_ratio_sigma"
figure    = "mismatch.ratio_n"
samples   = 40
statistic = "sigma/mean"
max       = 0.08

[[spec]]
name   = "area"
figure = "small_cell.area_um2"
max    = 600

[[spec]]
name      = "pfet_ratio_sigma"
figure    = "mismatch.ratio_p"
samples   = 40
statistic = "sigma/mean"
max       = 0.08
