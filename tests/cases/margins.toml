# ==========================================================================================
# tests/cases/margins.toml: a configuration that adds a floor to its included rows
# ==========================================================================================
include = "tests/cases/margins_limits.toml"

[[spec]]
name = "floor"
figure = "vce.vce_min_v"
min = 0.3
