# ----------------------------------------------------------------------------
# crossings.toml   small crossings configuration for the tests
# ----------------------------------------------------------------------------

include = ["tests/cases/crossings.limits.toml"]

[library]
cells = ["small_cell"]

# ---------------------------------------------------------------- benches
[[bench]]
name    = "lower"
command = "true"
cell    = "small_cell"

[[bench]]
name    = "upper"
command = "true"
cell    = "small_cell"

[[bench]]
name    = "band"
command = "true"
cell    = "small_cell"

[[bench]]
name    = "mismatch"
command = "true"
cell    = "small_cell"

# ---------------------------------------------------------------- crossings
[[corner]]
name    = "slow"
process = "ss"
vdd     = 3.0
temp    = -40

[[corner]]
name    = "fast"
process = "ff"
vdd     = 3.6
temp    = 125

[[corner]]
name    = "hot"
process = "ss"
vdd     = 3.3
temp    = 125
res     = "high"
cap     = "high"
