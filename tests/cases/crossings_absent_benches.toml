# ----------------------------------------------------------------------------
# crossings_absent_benches.toml   configuration whose benches file is absent
# ----------------------------------------------------------------------------

include = ["tests/cases/crossings.limits.toml", "tests/cases/absent.benches.toml"]

[library]
cells = ["small_cell"]
