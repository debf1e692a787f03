# ==========================================================================================
# tests/cases/margins_limits.toml: rows with two limits, one, and a stretch
# ==========================================================================================
[[spec]]
name = "band"
figure = "bp.f0_mhz"
min = 1.0
max = 3.0

[[spec]]
name = "ceiling"
figure = "op.idd_ua"
max = 80

[[spec]]
name = "wish"
figure = "biquad.area_um2"
max = 30000
stretch = true
