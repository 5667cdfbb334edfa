# ----------------------------------------------------------------------------
# crossings_no_benches.toml   configuration that includes no benches file
# ----------------------------------------------------------------------------

include = ["tests/cases/crossings.limits.toml"]

[library]
cells = ["small_cell"]
