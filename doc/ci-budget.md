# CI budget

## 1. Question

The design review (case DR-8) estimated 70 to 100 minutes for CI on two cores once six fault copies
re-check the biquad, and set a budget of 50 minutes measured with `taskset -c 0,1`. This note
measures each stage of `make signoff` as the project stands (primitive grid, ota and ota2
drawn, extracted and held to their own rows) on this machine's 8 cores and on two, and
projects the finished biquad from the measured cost of one simulation.

## 2. Runs

Each run is `doc/ci-budget.sh` from an empty build/ with the .venv present: on 8 cores, or
under `taskset -c 0,1` on two (the Makefile's JOBS follows `nproc`, which honours taskset).
Runs B1 and B2 measured the tree with ota and ota2 (commit b8a28c8, 8 and 2 cores); runs B4
and B5 measure the tree that adds vdta1, vdta2, the biquad schematic, the vce bench and the
cascode_removed fault (the commit that added them to this note, 8 and 2 cores). The seconds of
each check inside a sign-off run are signoff's own (build/signoff/NAME/report.json of the
same run; B3, both `signoff run` again after B2 on 8 cores, gave B1's).

## 3. Measured stages

| stage | B1, 8 cores | B2, 2 cores | B4, 8 cores | B5, 2 cores |
|---|---|---|---|---|
| make netlists | 0.2 s | 0.2 s | 0.5 s | 0.5 s |
| make layout (batch Magic) | 2.4 s | 7.3 s | 4.8 s | 10.0 s |
| make benches | 0.1 s | 0.2 s | 0.1 s | 0.1 s |
| signoff run signoff/primitives.toml | 7.8 s | 11.7 s | 7.3 s | 12.6 s |
| signoff run signoff/biquad.toml | 8.1 s | 22.7 s | 15.7 s | 34.5 s |
| total of `make signoff` | 18.6 s | 42.0 s | 28.4 s | 57.7 s |

The biquad's checks in B4 and B5 took these times.

| check in signoff/biquad.toml | B4, 8 cores | B5, 2 cores |
|---|---|---|
| drc (KLayout deck: ota, ota2, vdta1, vdta2) | 10.2 s | 13.5 s |
| lvs (Magic extraction, netgen) | 1.8 s | 10.7 s |
| pex | 1.7 s | 10.7 s |
| spec (ngspice: ota, ota2 and vce at five corners, ota2's 30 samples) | 10.9 s | 28.1 s |
| faults (cascode_removed: netlists rebuilt, vce at five corners) | 4.1 s | 5.8 s |

The test stage, `make test`, is not part of these runs; pytest runs in one process.

The kit's LVS stand-in, `make klvs`, runs after `make signoff` in CI on the layouts it built.
Run B6 timed it alone on a clean clone of commit 70a89f9, after that clone's CI: 11 s on 8
cores (the CI log's stage time) and 37.9 s on two (`taskset -c 0,1 make -o layout -o netlists
klvs`), 15 cells.

The filter's capacitor array cap_c1c2 (171.89 x 102.81 um, 187 cap_cmim units) is the largest
cell before the biquad. Run B7 timed it alone with `doc/ci-budget.sh cap_c1c2` on commit
ba58fb0, under `taskset -c 0,1` and then on 8 cores. The signoff steps ran with
`--only drc,lvs,pex` on a configuration of this one cell.

| step of cap_c1c2 | B7, 2 cores | B7, 8 cores |
|---|---|---|
| Magic build | 4.1 s | 3.3 s |
| signoff drc (KLayout deck) | 9.4 s | 5.9 s |
| signoff lvs (Magic extraction, netgen) | 0.6 s | 0.6 s |
| signoff pex | 0.6 s | 0.6 s |
| make klvs (the kit's LVS deck) | 4.4 s | 4.4 s |
| make rules | 0.3 s | 0.3 s |

Run B8 is the whole of `.ci/run` on a clean clone of commit ef42e50 under `taskset -c 0,1`,
with an empty HOME: exit 0 in 174 s, 20 cells in the primitive grid and the blocks. Its
stage times, from the CI log, follow.

| stage of .ci/run | B8, 2 cores |
|---|---|
| venv (pip install into a fresh .venv) | 19 s |
| test (442 tests, one process) | 43 s |
| signoff (make signoff: netlists, layouts, benches, both runs) | 63 s |
| klvs (20 cells) | 40 s |
| rules (20 cells) | 9 s |

Run B9 is the whole of `.ci/run` on a clean clone of commit f0be939 under `taskset -c 0,1`,
with an empty HOME: exit 0 in 258 s. That commit adds the biquad's five benches on its
schematic, with 30 samples for the _mc rows, and the fault gm4_tail_doubled. Its stage times,
and the checks of the biquad's sign-off run inside the signoff stage, follow.

| stage of .ci/run | B9, 2 cores |
|---|---|
| venv | 15 s |
| test (520 tests, one process) | 49 s |
| signoff (both runs) | 142 s |
| klvs (21 cells) | 40 s |
| rules (21 cells) | 12 s |

| check in signoff/biquad.toml | B9, 2 cores |
|---|---|
| drc | 15 s |
| lvs | 6 s |
| pex | 6 s |
| spec (ota, ota2, vce and the five benches at five corners; 30 samples of ota2, lp, bp and psrr) | 105 s |
| faults (cascode_removed and gm4_tail_doubled, netlists rebuilt, one row at five corners) | 10 s |

Run B10 is the whole of `.ci/run` on a clean clone of commit 8bda7ee under `taskset -c
0,1`, with an empty HOME: exit 0 in 264 s. That commit adds the sections' bias bypass, the
moscap and spaced-track cells of the primitive grid and an operating-point start that
converges directly at every corner and sample of the biquad schematic. Its stage times, and
the checks of the biquad's sign-off run inside the signoff stage, follow.

| stage of .ci/run | B10, 2 cores |
|---|---|
| venv | 16 s |
| test (594 tests and 2 listed misses, one process) | 75 s |
| signoff (both runs) | 116 s |
| klvs (24 cells) | 46 s |
| rules (24 cells) | 12 s |

| check in signoff/biquad.toml | B10, 2 cores |
|---|---|
| drc | 15 s |
| lvs | 8 s |
| pex | 8 s |
| spec (ota, ota2, vce and the five benches at five corners; 30 samples of ota2, lp, bp and psrr) | 80 s |
| faults | 6 s |

The test stage grew by the stand-in's test, which draws vdta1 and vdta2 with Magic and
extracts them, and by the operating points of the start's tests.

Run B11 is the whole of `.ci/run` on a clean clone of commit 76c385b under `taskset -c 0,1`,
with an empty HOME: exit 0 in 517 s. That commit draws the biquad, judges every row of the
biquad on its extraction and rebuilds the biquad's layout in both faults. Its stage times,
and the checks of the biquad's sign-off run inside the signoff stage, follow.

| stage of .ci/run | B11, 2 cores |
|---|---|
| venv | 17 s |
| test (646 tests and 2 listed misses, one process) | 81 s |
| signoff (both runs) | 353 s |
| klvs (25 cells) | 44 s |
| rules (25 cells) | 22 s |

| check in signoff/biquad.toml | B11, 2 cores |
|---|---|
| drc (ota, ota2, biquad) | 16 s |
| lvs | 4 s |
| pex | 4 s |
| spec (ota, ota2 and every bench of the biquad at five corners on its extraction; 30 samples of ota2, lp, bp and psrr) | 297 s |
| faults (cascode_removed and gm4_tail_doubled, netlists and the biquad's layout rebuilt, one row at five corners) | 21 s |

The spec stage grew from B10's 80 s to 297 s. On the extracted biquad every run at 27 C and
over steps gmin, 1.9 to 2.9 s of analysis an op ("The biquad's layout", section 12), where
the schematic's converged directly.

Run B12 is the whole of `.ci/run` on a clean clone of commit ad5acdf under `taskset -c 0,1`,
with an empty HOME and no other variable than PATH and PDK_ROOT: exit 0 in 570 s. That
commit adds the array's substrate ring, the four layout faults and the guard-ring stage.
Its stage times, and the checks of the biquad's sign-off run inside the signoff stage,
follow.

| stage of .ci/run | B12, 2 cores |
|---|---|
| venv | 15 s |
| test (689 tests and 2 listed misses, one process) | 89 s |
| signoff (both runs) | 385 s |
| klvs (25 cells) | 47 s |
| rules (25 cells) | 34 s |
| rings (the biquad) | under 1 s |

| check in signoff/biquad.toml | B12, 2 cores |
|---|---|
| drc (ota, ota2, biquad) | 13 s |
| lvs | 7 s |
| pex | 7 s |
| spec (as in B11) | 297 s |
| faults (the six: two schematic faults as in B11, four that redraw the biquad and re-run lvs, drc or the ring check) | 54 s |

The four layout faults added 33 s. Each rebuilds the biquad with Magic and runs one check.

Run B13 is the whole of `.ci/run` on a clean clone of commit f56e905 under `taskset -c 0,1`,
set up as B12: exit 0 in 771 s. That commit adds the benches hp, bs and ap to the biquad's
sign-off run, the stages bias_gain and starts, and the extraction that `make benches` now
makes. Its stage times, and the checks of the biquad's sign-off run, follow.

| stage of .ci/run | B13, 2 cores |
|---|---|
| venv (matplotlib added) | 24 s |
| test (739 tests and 2 listed misses, one process) | 101 s |
| signoff (both runs) | 517 s |
| bias_gain (`signoff sim`, five corners) | 24 s |
| starts (180 runs' logs) | under 1 s |
| klvs (25 cells) | 65 s |
| rules (25 cells) | 39 s |
| rings (the biquad) | 1 s |

| check in signoff/biquad.toml | B13, 2 cores |
|---|---|
| drc (ota, ota2, biquad) | 14 s |
| lvs | 3 s |
| pex | 3 s |
| spec (B12's benches with hp, bs and ap at five corners) | 389 s |
| faults (the six; the two schematic faults now extract their copy for the decks' start) | 83 s |

hp, bs and ap added 92 s to the spec stage: 15 runs, ap's with two AC analyses each, and
every op at 27 C and over still steps gmin. The two schematic faults' extraction added 29 s.

Run B14 is the whole of `.ci/run` on a clean clone of commit 625f738 under `taskset -c 0,1`,
set up as B13: exit 0 in 1,096 s. That commit adds the benches noise and thd to the biquad's
sign-off run and the stage noise_sum. Its stage times, and the checks of the biquad's sign-off
run, follow.

| stage of .ci/run | B14, 2 cores |
|---|---|
| venv | 29 s |
| test (803 tests and 2 listed misses, one process) | 122 s |
| signoff (both runs) | 793 s |
| bias_gain (`signoff sim`, five corners) | 36 s |
| starts (190 runs' logs) | 1 s |
| noise_sum (the noise run at tt) | under 1 s |
| klvs (25 cells) | 70 s |
| rules (25 cells) | 44 s |
| rings (the biquad) | 1 s |

| check in signoff/biquad.toml | B14, 2 cores |
|---|---|
| drc (ota, ota2, biquad) | 16 s |
| lvs | 9 s |
| pex | 9 s |
| spec (B13's benches with noise and thd at five corners) | 644 s |
| faults (the six) | 97 s |

noise and thd added 255 s to the spec stage: 10 runs, thd's with two transients of ten
periods each at k = 1 and k = 0.40.

Run B15 is the whole of `.ci/run` on a clean clone of commit add1efe under `taskset -c 0,1`,
set up as B13: exit 0 in 589 s. That commit adds the fit bench at the five corners and the own
row supply_current_mc of 30 samples, and draws the NMOS bias units 8 x 8 um. Its stage times,
and the checks of the biquad's sign-off run, follow.

| stage of .ci/run | B15, 2 cores |
|---|---|
| venv | 20 s |
| test (1,032 tests and 2 listed misses, one process) | 78 s |
| signoff (both runs) | 408 s |
| bias_gain (`signoff sim`, five corners) | 17 s |
| starts (220 runs' logs) | 1 s |
| noise_sum (the noise run at tt) | under 1 s |
| klvs (25 cells) | 41 s |
| rules (25 cells) | 24 s |
| rings (the biquad) | under 1 s |

| check in signoff/biquad.toml | B15, 2 cores |
|---|---|
| drc (ota, ota2, biquad) | 8 s |
| lvs | 2 s |
| pex | 2 s |
| spec (B14's benches with fit at five corners and 30 samples of op) | 331 s |
| faults (the six) | 46 s |

The spec stage took 331 s against B14's 644 s, although it runs 35 more decks. Every op at
27 C and over still steps gmin. The reason for the difference was not traced, and B14 and
B15 were not run back to back on the same load.

Run B16 is the whole of `.ci/run` on a clean clone of commit 42c7644 under `taskset -c 0,1`,
set up as B13: exit 0 in 585 s. That commit adds the hand-over views: the symbol and the LEF
written before the runs, the lef and rebuilt checks, the model compiled by OpenVAF, the va
bench at tt and the datasheet's check. Its stage times, and the checks of the biquad's
sign-off run, follow.

| stage of .ci/run | B16, 2 cores |
|---|---|
| venv | 16 s |
| test (1,198 tests and 2 listed misses, one process) | 92 s |
| signoff (the views, the model and both runs) | 393 s |
| bias_gain (`signoff sim`, five corners) | 15 s |
| datasheet (371 figures) | under 1 s |
| starts | under 1 s |
| noise_sum (the noise run at tt) | 1 s |
| klvs (25 cells) | 41 s |
| rules (25 cells) | 27 s |
| rings (the biquad) | under 1 s |

| check in signoff/biquad.toml | B16, 2 cores |
|---|---|
| rebuilt (symbol, LEF, model) | under 1 s |
| lef | under 1 s |
| drc (ota, ota2, biquad) | 12 s |
| lvs | 2 s |
| pex | 2 s |
| spec (B15's benches with va at tt) | 319 s |
| faults (the six) | 42 s |

## 4. Projection against the drawn biquad

The projection that this note made before the biquad was drawn follows, with run B11 beside
it. Its rows are estimates, and each says what it scaled from.

| part | count | cost each | projected core-seconds |
|---|---|---|---|
| AC and OP benches at five corners: lp, bp, psrr, op, vce, hp, bs, ap, noise, fit | 50 runs | 4 core-s: 1.1 core-s of ota2 (30 devices) times 3.5 for the biquad's ~100 devices | 200 |
| tune, one deck a corner sweeping the k list (DR-8) | 5 runs of 8 points | 32 core-s | 160 |
| mismatch rows: lp, bp, psrr, 30 samples each | 90 runs | 4 core-s | 360 |
| thd, transient at five corners | 5 runs | 80 core-s (20 AC runs) | 400 |
| six fault copies: rebuild the patched cell and the top, re-run one check | 6 | 40 core-s (Magic 5, DRC/LVS/PEX 15, one bench at five corners 20) | 240 |
| DRC of the biquad (27,500 um^2, a cap array; ota2's 4,243 um^2 takes about 3 s) | 1 | about 20 s, single-threaded | 20 |

In run B11 the biquad's spec stage, with op, lp, bp, tune, psrr and vce but none of hp, bs,
ap, noise, fit or thd, took 297 s on two cores, and its two faults 21 s. The DRC of the
three cells took 16 s. The whole of `.ci/run` took 517 s, within the 50-minute budget. In
run B12 the six faults took 54 s against the projection's 240 core-s, and the whole run 570
s. In run B13 hp, bs and ap took 92 s of spec time on two cores against the projection's
60 core-s for their 15 runs, and the whole run 771 s. In run B14 noise and thd took 255 s
against the projection's 420 core-s for their 10 runs, and the whole run 1,096 s. In run B15,
with the fit bench and op's 30 samples added, the whole run took 589 s, within the 50-minute
budget. In run B16, with the views and the va bench added, it took 585 s.

## 5. Open

- A start that converges directly on the extracted biquad would take most of the spec
  stage's growth back; the layout's shorted npn13G2 dummies keep ngspice stepping gmin
  (listed miss taflay:miss:start_extracted).
