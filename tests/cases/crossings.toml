# ==========================================================================================
# tests/cases/crossings.toml: two crossings and a floor over the included rows
# ==========================================================================================
include = "tests/cases/crossings_limits.toml"

[[corner]]
name    = "a"
process = "sf"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "b"
process = "fs"
vdd     = 3.3
temp    = 0

[[spec]]
name   = "floor"
figure = "ota.gm_us"
min    = 50
