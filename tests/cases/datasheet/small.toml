# ==========================================================================================
# tests/cases/datasheet/small.toml: two corners and a row of each kind
# ==========================================================================================
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "band"
figure = "bp.f0_mhz"
min = 1.0
max = 3.0
unit = "MHz"

[[spec]]
name = "floor"
figure = "tune.f0_high_mhz"
min = 3.2
unit = "MHz"

[[spec]]
name = "spread"
figure = "bp.q"
min = 0.6
max = 0.8
samples = 3

[[spec]]
name = "quiet"
figure = "noise.out_na"
max = 5.0
unit = "nA"
stretch = true
