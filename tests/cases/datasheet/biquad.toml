# ==========================================================================================
# tests/cases/datasheet/biquad.toml: the rows of the datasheet fixture's run
# ==========================================================================================
# signoff/biquad.toml's own rows and the specification as they stood when
# tests/fixtures/datasheet was run, so that rows added later leave these tests alone.
include = "tests/fixtures/datasheet/biquad.limits.toml"

[[spec]]
name = "ota_gm"
figure = "ota.gm_us"
cell = "ota"
min = 58.995
max = 65.205
unit = "uS"
about = "gm of the OP output, within 5 % of gm1 = 62.1 uS, signed (OP injects +gm vINP)"

[[spec]]
name = "ota_delay"
figure = "ota.delay_ns"
cell = "ota"
max = 1.1
unit = "ns"
about = "excess delay of the OP current: its phase lag at 4 MHz over 2 pi f"

[[spec]]
name = "ota_ratio"
figure = "ota2.ratio"
cell = "ota2"
min = 0.9441
max = 1.0593
about = "ON2/ON1 gm of ota2, signed: the filter's LP gain at DC, no looser than lp_gain's 0.5 dB"

[[spec]]
name = "ota_ratio_mc"
figure = "ota2.ratio"
cell = "ota2"
min = 0.9441
max = 1.0593
samples = 30
about = "ON2/ON1 of ota2 over 30 fixed-seed mismatch samples, the bound of ota_ratio"

[[spec]]
name = "lp_gain_ratio"
figure = "lp.ratio"
cell = "biquad"
min = 0.9441
max = 1.0593
about = "Re I(IOUT)/I(IN2) at 10 kHz, signed: lp_gain's band, so an inverted output fails"

[[spec]]
name = "supply_current_mc"
figure = "op.idd_ua"
cell = "biquad"
max = 80
unit = "uA"
samples = 30
about = "supply current over 30 fixed-seed mismatch samples, the bound of supply_current"

[[spec]]
name = "fit_f0_err"
figure = "fit.f0_err_pct"
cell = "biquad"
max = 5
unit = "%"
about = "greatest f0 difference of the LP, BP and HP fits from eq. (7) with the measured gm, G and C"

[[spec]]
name = "fit_q_err"
figure = "fit.q_err_pct"
cell = "biquad"
max = 10
unit = "%"
about = "greatest Q difference of the LP, BP and HP fits from eq. (7) with the measured gm, G and C"

[[spec]]
name = "hp_gain_ratio"
figure = "hp.ratio"
cell = "biquad"
min = 0.8913
max = 1.1220
stretch = true
about = "Re I(IOUT)/I(IN1) at 20 MHz, signed: hp_gain's band, so an inverted IN1 fails"
