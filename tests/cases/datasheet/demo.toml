# ----------------------------------------------------------------------------
# demo.toml   sign-off configuration of the datasheet tests
# ----------------------------------------------------------------------------

include = ["tests/cases/datasheet/demo.limits.toml"]

[library]
cells = ["demo_cell"]

# ---------------------------------------------------------------- benches
[[bench]]
name    = "transfer_p"
command = "true"
cell    = "demo_cell"

[[bench]]
name    = "transfer_n"
command = "true"
cell    = "demo_cell"

[[bench]]
name    = "output_p"
command = "true"
cell    = "demo_cell"

[[bench]]
name    = "output_n"
command = "true"
cell    = "demo_cell"

[[bench]]
name    = "mismatch"
command = "true"
cell    = "demo_cell"

# ---------------------------------------------------------------- own rows
[[spec]]
name   = "headroom"
figure = "output_n.headroom_ut"
min    = 4.0
unit   = "U_T"
about  = "XN headroom"

[[spec]]
name   = "drift_low"
figure = "output_p.drift_pct"
max    = 2.0
unit   = "%"
at     = {vdd = 3.0}
