# ----------------------------------------------------------------------------
# crossings_bad_include.toml   configuration with an absent include
# ----------------------------------------------------------------------------

include = ["tests/cases/crossings.limits.toml", "tests/cases/absent.limits.toml"]

[[bench]]
name    = "lower"
command = "true"
cell    = "small_cell"
