# ----------------------------------------------------------------------------
# mirror.toml   sign-off configuration of the mirror datasheet test
# ----------------------------------------------------------------------------

include = ["tests/cases/datasheet/mirror.limits.toml"]

[library]
cells = ["mirror_cell"]

# ---------------------------------------------------------------- benches
[[bench]]
name    = "transfer"
command = "true"
cell    = "mirror_cell"

[[bench]]
name    = "output"
command = "true"
cell    = "mirror_cell"

[[bench]]
name    = "coupling"
command = "true"
cell    = "mirror_cell"

[[bench]]
name    = "mismatch"
command = "true"
cell    = "mirror_cell"
