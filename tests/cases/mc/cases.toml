# ==========================================================================================
# tests/cases/mc/cases.toml: sampled rows with a band and a maximum
# ==========================================================================================
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.3
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.3
temp = 0

[[spec]]
name = "f0"
figure = "bp.f0_mhz"
min = 1.0
max = 2.0
unit = "MHz"

[[spec]]
name = "f0_mc"
figure = "bp.f0_mhz"
min = 1.0
max = 2.0
unit = "MHz"
samples = 4

[[spec]]
name = "q_mc"
figure = "bp.q"
min = 0.6
max = 0.8
samples = 4

[[spec]]
name = "idd_mc"
figure = "op.idd_ua"
max = 80
unit = "uA"
samples = 3

[[spec]]
name = "wish_mc"
figure = "bp.q"
max = 0.5
samples = 4
stretch = true
