# Corners and mismatch together

## 1. Question

The rows of the specification judge the corners and the mismatch apart: five corners without
mismatch, and 30 samples at tt. This study draws mismatch samples at every corner, 300 at tt
and 60 at each of the four others, and asks whether each binding row holds mean ± 3σ inside
its limits at every corner. Where Q or the LP gain did not hold with room, it finds the cause
and mends the design. It also gives f0's spread for the trim of the second release, the
kit's process and mismatch drawn together, the crossings that the five corners leave out, and
the eq. (8) fit at the five corners.

## 2. Runs

Every figure names its run. All runs used ngspice 45, Magic 8.3 and the ihp-sg13g2 models on
this machine, on the extracted biquad.

| run | design | command |
|---|---|---|
| M0 | commit e65fcfd, NMOS bias units of 4 x 4 um, R2 in 10.79 um segments | `make mc` |
| G0 | as M0 | `doc/studies/corners_mc_gm.py`, 60 samples at tt |
| M1 | M0 with NMOS units of 8 x 8 um | `make mc MC_BENCHES="bp lp" MC_CORNERS="slow_hot fast_cold" MC_SAMPLES="60 60"` |
| M2 | M1 with R2 in 11.06 um segments | as M1 |
| M3 | M2 with NMOS units of 8 x 4 um | as M1 |
| C1 | commit dcc9891, the design as mended (M2) | `make mc` |
| G1 | as C1 | `doc/studies/corners_mc_gm.py`, 60 samples at tt |
| C2 | as C1 | `signoff run signoff/biquad.toml`, with the fit bench |
| X1 | as C1 | `make crossings` |
| S1 | as C1 | `make stat`, seeds 1 to 100, beside the five corners of C2 |
| F0 | as M0 | `signoff sim signoff/biquad.toml fit bp --samples 0`, the fit of commit 8fa002e |

doc/studies/corners_mc.sh repeats C1, G1, C2, X1 and S1. `make mc` calls `signoff sim` once
a bench and corner, each with its own folder build/mc/BENCH-CORNER. taflay/mc.py reads each
sample's own run.log, since signoff leaves a row without values once any sample fails, and
checks that signoff's values.csv agrees with them.

signoff draws sample N with seed N. The 60 samples of each corner other than tt are therefore
the same mismatch draws as the first 60 at tt, under that corner's models. In M0, sample 21
gives the least f0 and sample 11 the greatest supply current at each of the four corners.

## 3. Before the mends

Run M0 gives the figures below for the three rows of the filter's shape. Apart from f0 at
slow_hot and fast_cold, every row's mean ± 3σ lay inside its limits at every corner, but Q
kept only 2.4 % of its band at slow_hot and the LP gain 10.8 % at slow_cold. Sample 99 at tt
failed its operating point in all four benches ("Transient op failed, timestep too small"),
so taflay.mc marks each tt line of M0 as failed.

| row | corner | mean | σ | mean − 3σ | mean + 3σ | room |
|---|---|---|---|---|---|---|
| q_butterworth_mc | tt | 0.71003 | 0.0162 | 0.66146 | 0.75859 | 13.5 % |
| q_butterworth_mc | slow_hot | 0.73103 | 0.0144 | 0.68774 | 0.77433 | 2.4 % |
| q_butterworth_mc | slow_cold | 0.71257 | 0.0186 | 0.65668 | 0.76845 | 6.5 % |
| q_butterworth_mc | fast_cold | 0.69725 | 0.0181 | 0.64308 | 0.75142 | 4.8 % |
| q_butterworth_mc | fast_hot | 0.7132 | 0.0145 | 0.66976 | 0.75664 | 14.9 % |
| lp_gain_mc (dB) | slow_cold | -0.04915 | 0.114 | -0.39167 | 0.29337 | 10.8 % |
| lp_gain_mc (dB) | fast_cold | -0.027085 | 0.112 | -0.36253 | 0.30836 | 13.7 % |
| f0_nominal_mc (MHz) | slow_hot | 1.405 | 0.021 | 1.3421 | 1.4679 | -2.3 % |
| f0_nominal_mc (MHz) | fast_cold | 1.7458 | 0.0383 | 1.6308 | 1.8608 | -6.3 % |

The room is the distance from mean ± 3σ to the nearer limit as a share of the band. A
negative room is a crossing.

## 4. Causes

### 4.1 Q's centre

Without mismatch Q read 0.6980 at fast_cold and 0.7306 at slow_hot (run F0). Q rises from cold to hot and from fast to slow. The five corners' centre lay
1.0 % above the band's centre of 0.7070, and the Q band kept 0.0471 above slow_hot against a
3σ of 0.043 from mismatch.

### 4.2 Each section's gm

Run G0 runs the fit bench's operating point on 60 mismatch samples at tt and reads each
device's gm. A section's gm is g1 g2 / (g1 + g2) of its sides. Run G1 repeats it on the
mended design.

| figure | G0: sigma | G1: sigma |
|---|---|---|
| gm1 | 2.62 % | 1.28 % |
| gm2 | 1.92 % | 0.99 % |
| gm3, pair A | 1.75 % | 1.03 % |
| gm3, pair B | 1.65 % | 0.97 % |
| gm4 | 2.06 % | 0.98 % |
| G1 | 0.26 % | 0.26 % |
| G2 | 0.13 % | 0.17 % |
| G2 sqrt(G1 gm1) / (sqrt(gm2 gm3) gm4) | 2.33 % | 1.43 % |
| gm3 of pair B over pair A | 1.21 % | 0.69 % |

At fixed C1 and C2, Q goes as G2 sqrt(G1 gm1) / (sqrt(gm2 gm3) gm4). Its spread from the
samples' gm, 2.33 %, stands within 0.1 % of the bp bench's 2.28 % at tt (M0, 300 samples). So
Q's spread is the sections' gm spread, and gm4 counts whole. A section's gm is IT/4VT of its
tail, so its spread is that of the NMOS tail mirror's ratio, the HBT pairs' offsets costing
only second order. The LP gain is gm3 of pair B over pair A, and its ratio's 1.21 % matches
the lp bench's 0.0985 dB (1.14 %) at tt.

## 5. Attempts

Each attempt ran bp and lp on the same 60 samples at slow_hot and fast_cold, the corners of
Q's highest and lowest centre. The table gives Q's mean and σ, the side of mean ± 3σ nearer
a limit, the LP gain's σ and the biquad's bounding box.

| run | change | Q at slow_hot: mean, σ, mean + 3σ | Q at fast_cold: mean, σ, mean − 3σ | LP σ at fast_cold | biquad |
|---|---|---|---|---|---|
| M0 | none | 0.73103, 0.0144, 0.77433 | 0.69725, 0.0181, 0.64308 | 0.112 dB | 48,273 um² |
| M1 | NMOS units 8 x 8 um | 0.74266, 0.00964, 0.77158 | 0.70968, 0.0110, 0.67667 | 0.0622 dB | 69,287 um² |
| M2 | M1 and R2 2.44 % longer | 0.72384, 0.00931, 0.75178 | 0.69171, 0.0106, 0.65976 | 0.0622 dB | 69,287 um² |
| M3 | M2 with NMOS units 8 x 4 um | 0.70934, 0.0145, 0.75274 | 0.67832, 0.0171, 0.62697 | 0.0936 dB | 49,467 um² |

M1 quadruples the area of each NMOS bias unit. Q's σ falls by 33 to 39 % and the LP gain's
by 40 to 44 %. Q's centre rose 1.6 % at slow_hot and 1.8 % at fast_cold. The sections' gm at
tt fell by 0.18 to 0.28 % (the fit bench, run C2 against run F0), which raises Q by 0.4 %;
the rest was not traced. M1 held the goal with 4.3 % of the band at slow_hot.

M2 lengthens each of R2's nine segments from 10.79 to 11.06 um, 26.20 kohm at tt, which
lowers Q by 2.5 % at both corners and leaves f0 within 0.2 %. The room became 18.3 % at
slow_hot and 16.6 % at fast_cold, and the LP gain kept M1's spread. M2 is the design of C1.

M3 tried to keep M2's gain at a smaller area, with units of 8 x 4 um, twice M0's width at
M0's length. Q's σ came back to M0's, 0.0145 at slow_hot and 0.0171 at fast_cold, and its centre
fell 2.0 % under M2's, so fast_cold's mean − 3σ crossed the floor by 6.6 % of the band, and
4 of fast_cold's samples read f0 over its limit. Doubling the width at M0's length left the
spread where it was, so here the spread follows the length rather than the gate area. A unit of 4 x 8 um draws a biquad of 67,615 um² (built, not simulated), 2.4 %
less than 8 x 8 um, so the length that sets the spread also sets the area.

## 6. The design as mended

Run C1 gives the table below, printed by `python -m taflay.mc --markdown build/mc`. Every
sampled row holds mean ± 3σ inside its limits at every corner, f0 included, and no sample
failed. Sample 99, which failed in M0, converged in all four benches.

| Row | Corner | Limits | Unit | Samples | Failed | Mean | σ | Least | Sample | Greatest | Sample | Outside | Mean − 3σ | Mean + 3σ | Room to min | Room to max | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lp_gain_mc | tt | -0.5 to 0.5 | dB | 300 | 0 | -0.047256 | 0.0571 | -0.19916 | 240 | 0.10994 | 158 | 0 | -0.21843 | 0.12391 | +28.2% | +37.6% | holds |
| lp_gain_mc | slow_hot | -0.5 to 0.5 | dB | 60 | 0 | -0.091085 | 0.0547 | -0.22857 | 16 | 0.020198 | 29 | 0 | -0.25516 | 0.072985 | +24.5% | +42.7% | holds |
| lp_gain_mc | slow_cold | -0.5 to 0.5 | dB | 60 | 0 | -0.072916 | 0.063 | -0.20863 | 48 | 0.059702 | 29 | 0 | -0.26193 | 0.1161 | +23.8% | +38.4% | holds |
| lp_gain_mc | fast_cold | -0.5 to 0.5 | dB | 60 | 0 | -0.049572 | 0.0622 | -0.19267 | 7 | 0.079612 | 29 | 0 | -0.2363 | 0.13715 | +26.4% | +36.3% | holds |
| lp_gain_mc | fast_hot | -0.5 to 0.5 | dB | 60 | 0 | -0.053986 | 0.0541 | -0.19144 | 7 | 0.054565 | 29 | 0 | -0.21614 | 0.10817 | +28.4% | +39.2% | holds |
| f0_nominal_mc | tt | 1.3532 to 1.8308 | MHz | 300 | 0 | 1.5739 | 0.0158 | 1.5289 | 199 | 1.6216 | 285 | 0 | 1.5264 | 1.6214 | +36.3% | +43.8% | holds |
| f0_nominal_mc | slow_hot | 1.3532 to 1.8308 | MHz | 60 | 0 | 1.4103 | 0.0134 | 1.3761 | 25 | 1.4388 | 3 | 0 | 1.3702 | 1.4504 | +3.6% | +79.7% | holds |
| f0_nominal_mc | slow_cold | 1.3532 to 1.8308 | MHz | 60 | 0 | 1.4461 | 0.0163 | 1.4099 | 25 | 1.4815 | 3 | 0 | 1.3972 | 1.495 | +9.2% | +70.3% | holds |
| f0_nominal_mc | fast_cold | 1.3532 to 1.8308 | MHz | 60 | 0 | 1.7558 | 0.0216 | 1.7084 | 25 | 1.7966 | 52 | 0 | 1.6909 | 1.8207 | +70.7% | +2.1% | holds |
| f0_nominal_mc | fast_hot | 1.3532 to 1.8308 | MHz | 60 | 0 | 1.7099 | 0.0179 | 1.6621 | 25 | 1.7448 | 3 | 0 | 1.6561 | 1.7637 | +63.4% | +14.0% | holds |
| q_butterworth_mc | tt | 0.6363 to 0.7777 |  | 300 | 0 | 0.70335 | 0.00958 | 0.67443 | 256 | 0.7363 | 207 | 0 | 0.6746 | 0.73211 | +27.1% | +32.2% | holds |
| q_butterworth_mc | slow_hot | 0.6363 to 0.7777 |  | 60 | 0 | 0.72384 | 0.00931 | 0.70271 | 26 | 0.74173 | 57 | 0 | 0.6959 | 0.75178 | +42.1% | +18.3% | holds |
| q_butterworth_mc | slow_cold | 0.6363 to 0.7777 |  | 60 | 0 | 0.70344 | 0.0113 | 0.67769 | 26 | 0.72511 | 57 | 0 | 0.6695 | 0.73738 | +23.5% | +28.5% | holds |
| q_butterworth_mc | fast_cold | 0.6363 to 0.7777 |  | 60 | 0 | 0.69171 | 0.0106 | 0.66735 | 26 | 0.71273 | 52 | 0 | 0.65976 | 0.72365 | +16.6% | +38.2% | holds |
| q_butterworth_mc | fast_hot | 0.6363 to 0.7777 |  | 60 | 0 | 0.70797 | 0.00893 | 0.68746 | 26 | 0.72699 | 52 | 0 | 0.68116 | 0.73477 | +31.7% | +30.4% | holds |
| psrr_lp_mc | tt | at most 20 | nA | 300 | 0 | 6.2645 | 0.365 | 5.0275 | 189 | 7.1393 | 299 | 0 | 5.1694 | 7.3597 | - | +63.2% | holds |
| psrr_lp_mc | slow_hot | at most 20 | nA | 60 | 0 | 5.5951 | 0.334 | 4.785 | 12 | 6.0806 | 8 | 0 | 4.594 | 6.5962 | - | +67.0% | holds |
| psrr_lp_mc | slow_cold | at most 20 | nA | 60 | 0 | 6.386 | 0.324 | 5.71 | 54 | 6.9564 | 37 | 0 | 5.4149 | 7.3571 | - | +63.2% | holds |
| psrr_lp_mc | fast_cold | at most 20 | nA | 60 | 0 | 6.6864 | 0.373 | 5.8365 | 54 | 7.3058 | 37 | 0 | 5.567 | 7.8058 | - | +61.0% | holds |
| psrr_lp_mc | fast_hot | at most 20 | nA | 60 | 0 | 6.2463 | 0.35 | 5.355 | 7 | 6.7295 | 3 | 0 | 5.1959 | 7.2968 | - | +63.5% | holds |
| psrr_bp_mc | tt | at most 20 | nA | 300 | 0 | 6.2122 | 0.365 | 4.9772 | 189 | 7.0888 | 299 | 0 | 5.1168 | 7.3076 | - | +63.5% | holds |
| psrr_bp_mc | slow_hot | at most 20 | nA | 60 | 0 | 5.5173 | 0.334 | 4.7099 | 12 | 6.0052 | 8 | 0 | 4.5139 | 6.5207 | - | +67.4% | holds |
| psrr_bp_mc | slow_cold | at most 20 | nA | 60 | 0 | 6.3369 | 0.324 | 5.6419 | 54 | 6.8971 | 37 | 0 | 5.3635 | 7.3104 | - | +63.4% | holds |
| psrr_bp_mc | fast_cold | at most 20 | nA | 60 | 0 | 6.6349 | 0.375 | 5.758 | 54 | 7.2445 | 37 | 0 | 5.5099 | 7.76 | - | +61.2% | holds |
| psrr_bp_mc | fast_hot | at most 20 | nA | 60 | 0 | 6.1579 | 0.352 | 5.2653 | 7 | 6.6312 | 3 | 0 | 5.1029 | 7.2129 | - | +63.9% | holds |
| supply_current_mc | tt | at most 80 | uA | 300 | 0 | 57.107 | 0.315 | 56.271 | 228 | 58.11 | 167 | 0 | 56.161 | 58.052 | - | +27.4% | holds |
| supply_current_mc | slow_hot | at most 80 | uA | 60 | 0 | 63.855 | 0.314 | 63.151 | 47 | 64.705 | 16 | 0 | 62.913 | 64.797 | - | +19.0% | holds |
| supply_current_mc | slow_cold | at most 80 | uA | 60 | 0 | 49.112 | 0.284 | 48.473 | 47 | 49.849 | 16 | 0 | 48.26 | 49.964 | - | +37.5% | holds |
| supply_current_mc | fast_cold | at most 80 | uA | 60 | 0 | 55.676 | 0.331 | 54.924 | 47 | 56.555 | 16 | 0 | 54.683 | 56.67 | - | +29.2% | holds |
| supply_current_mc | fast_hot | at most 80 | uA | 60 | 0 | 72.33 | 0.369 | 71.496 | 47 | 73.348 | 16 | 0 | 71.224 | 73.436 | - | +8.2% | holds |

The histograms of run C1 follow, a row a picture, with the limits in red and the mean and
mean ± 3σ in black.

![Q](corners_mc_q_butterworth_mc.png)
![f0](corners_mc_f0_nominal_mc.png)
![LP gain](corners_mc_lp_gain_mc.png)
![PSRR, LP](corners_mc_psrr_lp_mc.png)
![PSRR, BP](corners_mc_psrr_bp_mc.png)
![supply](corners_mc_supply_current_mc.png)

The supply row keeps 8.2 % of its limit at fast_hot, against 7.7 % in M0.

## 7. f0 and the trim of the second release

Over the five corners with mismatch, f0's mean ± 3σ spans 1.3702 MHz (slow_hot) to 1.8207
MHz (fast_cold) in run C1, -13.9 % to +14.4 % of the design's 1.5920 MHz. The corners alone
take 1.4103 to 1.7558 MHz of the means, and mismatch adds ±2.9 % (slow_hot) to ±3.7 %
(fast_cold) at 3σ. Since f0 follows gm1 = gm2 = k gm, a trim that brings every part to 1.5920 MHz
needs k from 0.874 to 1.162 at the nominal bias. Run S1 (section 8) puts the process spread
at tt at ±10.1 % (3σ), inside the corners' span.

## 8. Process and mismatch together

signoff replaces a deck's own model lines, so run S1 uses taflay/stat.py's own decks. Each
device's section merges the kit's _stat section (the process drawn once a run) with its
_mismatch device files (each instance drawn), so that one seed draws both. The decks without
a draw read the same figures as signoff's tt to the last digit. Table of run S1, 100 seeds at
tt, no run failed:

| figure | limits | good | failed | mean | sigma | least (seed) | greatest (seed) | mean - 3 sigma | mean + 3 sigma | 3 sigma against limits | corners' least | corners' greatest | 6 sigma over the corners' span |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| bp.f0_mhz | 1.3532..1.8308 | 100 | 0 | 1.5661 | 0.0528 | 1.4406 (62) | 1.6843 (52) | 1.4076 | 1.7245 | inside | 1.4126 (slow_hot) | 1.7614 (fast_cold) | 91% |
| bp.q | 0.6363..0.7777 | 100 | 0 | 0.70103 | 0.00909 | 0.68305 (84) | 0.72503 (93) | 0.67377 | 0.7283 | inside | 0.69163 (fast_cold) | 0.72341 (slow_hot) | 172% |
| lp.gain_db | -0.5..0.5 | 100 | 0 | -0.047167 | 0.0518 | -0.22114 (72) | 0.04823 (80) | -0.20249 | 0.10815 | inside | -0.054393 (slow_hot) | -0.010316 (fast_cold) | 705% |
| psrr.lp_na | ..20 | 100 | 0 | 6.2882 | 0.385 | 5.2909 (91) | 7.1355 (5) | 5.1343 | 7.442 | inside | 5.5801 (slow_hot) | 6.666 (fast_cold) | 213% |
| psrr.bp_na | ..20 | 100 | 0 | 6.2369 | 0.385 | 5.2481 (91) | 7.0838 (5) | 5.0819 | 7.3918 | inside | 5.5028 (slow_hot) | 6.615 (fast_cold) | 208% |
| op.idd_ua | ..80 | 100 | 0 | 57.109 | 1.1 | 54.387 (43) | 59.575 (8) | 53.804 | 60.414 | inside | 49.148 (slow_cold) | 72.383 (fast_hot) | 28% |

The process spread moves f0 most: its 6σ covers 91 % of the five corners' span, while Q's 6σ
is 1.7 times the corners' span of Q and the LP gain's 7 times its corners' span. The supply
current's 6σ is 28 % of its corners' span. No figure's mean ± 3σ leaves its limits. Beside
mismatch alone at tt (run C1), the process widens f0's σ from 1.00 % to 3.37 % and the supply
current's from 0.315 to 1.1 uA, and leaves Q's and the LP gain's as they were (0.00909
against 0.00958, 0.0518 against 0.0571 dB).

## 9. Range crossings

Run X1 runs ota, bp and lp once at 14 crossings of signoff/crossings.toml: MOS sf and fs
with each HBT corner at typical passives, slow MOS and HBT at 0 C with typical passives and
with slow passives at 2.97 V, slow and fast MOS and HBT at 85 C and 2.97 V, slow passives
with fast transistors and fast passives with slow ones at 0 and 85 C. No row misses at any
crossing. Each row's worst crossing follows.

| figure | row | crossing | value | limits | room | share |
|---|---|---|---|---|---|---|
| lp.gain_db | lp_gain | slow_85c_2v97 | -0.05642 dB | -0.5 to 0.5 | 0.4436 | 44.4% |
| bp.f0_mhz | f0_nominal | slow_85c_2v97 | 1.4079 MHz | 1.3532 to 1.8308 | 0.0547 | 11.5% |
| bp.q | q_butterworth | slow_85c_2v97 | 0.72466 | 0.6363 to 0.7777 | 0.05304 | 37.5% |
| ota.gm_us | ota_gm | slow_85c_2v97 | 61.177 uS | 58.995 to 65.205 | 2.182 | 35.1% |
| ota.delay_ns | ota_delay | rbcs_slow_85c | 0.67447 ns | <= 1.1 | 0.4255 | 38.7% |
| lp.ratio | lp_gain_ratio | slow_85c_2v97 | 0.99347 | 0.9441 to 1.0593 | 0.04937 | 42.9% |

Slow and hot at 2.97 V is the worst crossing of f0, Q and the LP gain, each a little beyond
slow_hot of run C2: f0 1.4079 against 1.4126 MHz, Q 0.72466 against 0.72341 and the LP gain
-0.0564 against -0.0544 dB. With slow_hot's mismatch σ of run C1, f0's mean − 3σ there is
1.3677 MHz and Q's mean + 3σ 0.7526, both inside. The ota bench has no passives, so the passive
crossings give it its transistor corner's figures.

## 10. The eq. (8) fit

The command bench fit (taflay/checks/fit.py) runs an operating point and the LP, BP and HP
sweeps at each corner. It reads every pair device's gm by its nets, G1 and G2 from the
current through R1 and R2 over their voltage at 10 kHz, and one C unit simulated alone. It
fits each response's magnitude with a second-order model over half to twice the BP peak.
Run C2 gives, at the five corners:

| corner | LP fit f0, Q | BP fit f0, Q | HP fit f0, Q | eq. (7) f0, Q | fit_f0_err | fit_q_err |
|---|---|---|---|---|---|---|
| tt | 1.59154, 0.70153 | 1.57911, 0.70378 | 1.57324, 0.70791 | 1.59009, 0.72055 | 1.06 % | 2.64 % |
| slow_hot | 1.42239, 0.72171 | 1.41193, 0.72435 | 1.40832, 0.72798 | 1.41857, 0.73655 | 0.72 % | 2.02 % |
| slow_cold | 1.45901, 0.70198 | 1.44870, 0.70371 | 1.44362, 0.70793 | 1.45208, 0.71874 | 0.58 % | 2.33 % |
| fast_cold | 1.77678, 0.69007 | 1.76138, 0.69240 | 1.75404, 0.69615 | 1.78318, 0.71146 | 1.63 % | 3.01 % |
| fast_hot | 1.73126, 0.70721 | 1.71492, 0.71095 | 1.71018, 0.71386 | 1.74345, 0.72878 | 1.91 % | 2.96 % |

f0 is in MHz. The own rows allow 5 % and 10 %. Eq. (7) reads Q 2 to 3 % over the fits at every
corner. The extracted wiring to VSS on N1 and IN2, 2 to 2.6 % of C1 and C2, is not in it.

The bench's first form (commit 154c11b) fitted the complex response with a real gain. On
M0's design at tt it read BP's f0 at 1.509 MHz, 4.6 % under the magnitude fit's 1.5815 MHz of
run F0, since the responses lag a second-order model by 3 to 4.5 degrees at f0. The bench
therefore fits the magnitude. Its test holds a second-order response with a constant 4 degree
lag to within 0.5 %, where the complex fit misses by 4.4 %.

## 11. What the mends moved elsewhere

Run C2 signs off the mended biquad (SIGNOFF PASS) with every binding row met at the five
corners. The stretch rows moved as below, each against its figures in signoff/pending before this
study (runs L7, N1 and R1 of the earlier studies).

| row | before: best, worst | C2: best, worst |
|---|---|---|
| area | 48,273 um² | 69,287 um² |
| noise | 7.274 nA (slow_cold), 9.072 nA (fast_hot) | 6.507 nA (slow_cold), 8.051 nA (fast_hot) |
| thd | 1.456 % (slow_hot), 6.565 % (slow_cold) | 1.469 % (slow_hot), 7.627 % (fast_cold) |
| ap_flatness | 1.068 dB (slow_hot), 1.247 dB (fast_cold) | 1.017 dB (slow_hot), 1.188 dB (fast_cold) |

The longer NMOS units lowered the output noise by 10 to 11 % and raised the cold corners'
THD. The THD rise was not traced.

## 12. Open

- The goal holds at every corner with the mended design, so no row of this study stays in
  signoff/pending. f0's trim belongs to the second release.
- M0's sample 99 failed its operating point with NaN at the bench bias source's rppd
  thermal node (xb.xrb.dt) and at every node fed from IB1 to IB4. The cause was not found;
  the mended design's sample 99 converges.
- The 60 samples of the four corners other than tt repeat tt's first 60 draws (section 2), so
  their spreads are not independent of each other.
- Eq. (7) on the drawn units reads Q 2 to 3 % over the fits (section 10), and the part of
  the gap due to the wiring was not split from the rest.
