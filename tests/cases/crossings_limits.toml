# ==========================================================================================
# tests/cases/crossings_limits.toml: corners and rows that a crossings file includes
# ==========================================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "band"
figure = "bp.f0_mhz"
min    = 1.0
max    = 3.0
unit   = "MHz"

[[spec]]
name    = "band_mc"
figure  = "bp.f0_mhz"
min     = 1.0
max     = 3.0
samples = 30

[[spec]]
name    = "wish"
figure  = "bp.q"
max     = 0.7777
stretch = true

[[spec]]
name   = "ceiling"
figure = "ota.delay_ns"
max    = 1.1

[[spec]]
name   = "supply"
figure = "op.idd_ua"
max    = 80
