# CI budget (DR-8)

## 1. Question

The design review (DR-8) estimated 70 to 100 minutes for CI on two cores once six fault copies
re-check the biquad, and set a budget of 50 minutes measured with `taskset -c 0,1`. This note
measures each stage of `make signoff` as the project stands (primitive grid, ota and ota2
drawn, extracted and held to their own rows) on this machine's 8 cores and on two, and
projects the finished biquad from the measured cost of one simulation.

## 2. Runs

Run B1 is `docs/ci-budget.sh` on 8 cores and run B2 `taskset -c 0,1 docs/ci-budget.sh` (two
cores; the Makefile's JOBS follows `nproc`, which honours taskset), both from an empty build/
with the .venv present, on the tree committed with this note, 2026-12-24. The seconds
of each check inside a sign-off run are signoff's own (build/signoff/NAME/report.json): B2's
runs for two cores, run B3 (both `signoff run` again at once after B2, 8 cores) for eight. The
test stage is `make test` timed by the shell in B3's session: 2.4 s on 8 cores and on two
(pytest runs one process).

## 3. Measured stages

| stage | 8 cores (B1) | 2 cores (B2) |
|---|---|---|
| make netlists | 0.2 s | 0.2 s |
| make layout (11 grid cells, ota, ota2; batch Magic) | 2.4 s | 7.3 s |
| make benches | 0.1 s | 0.2 s |
| signoff run signoff/primitives.toml | 7.8 s | 11.7 s |
| signoff run signoff/biquad.toml | 8.1 s | 22.7 s |
| total of `make signoff` | 18.6 s | 42.0 s |

| check inside the run | primitives, 8 cores (B3) | primitives, 2 cores (B2) | biquad, 8 cores (B3) | biquad, 2 cores (B2) |
|---|---|---|---|---|
| drc (KLayout deck) | 5.6 s | 10.9 s | 5.8 s | 9.3 s |
| lvs (Magic extraction, netgen) | 0.9 s | 4.4 s | 0.8 s | 1.0 s |
| pex | 0.9 s | 4.4 s | 0.8 s | 0.9 s |
| spec (ngspice) | 1.1 s | 9.0 s | 7.1 s | 22.0 s |

The biquad's spec check is 40 ngspice runs (ota at five corners, ota2 at five corners, ota2's
30 mismatch samples at tt): 22.0 s on two cores is 1.1 core-seconds a run.

## 4. Projection for the finished biquad

Estimates, not measurements; each line says what it scales from.

| part | count | cost each | core-seconds |
|---|---|---|---|
| AC and OP benches at five corners: lp, bp, psrr, op, vce, hp, bs, ap, noise, fit | 50 runs | 4 core-s: 1.1 core-s of ota2 (30 devices) times 3.5 for the biquad's ~100 devices | 200 |
| tune, one deck a corner sweeping the k list (DR-8) | 5 runs of 8 points | 32 core-s | 160 |
| mismatch rows: lp, bp, psrr, 30 samples each | 90 runs | 4 core-s | 360 |
| thd, transient at five corners | 5 runs | 80 core-s (20 AC runs) | 400 |
| six fault copies: rebuild the patched cell and the top, re-run one check | 6 | 40 core-s (Magic 5, DRC/LVS/PEX 15, one bench at five corners 20) | 240 |
| DRC of the biquad (27,500 um^2, a cap array; ota2's 4,243 um^2 takes about 3 s) | 1 | about 20 s, single-threaded | 20 |

About 1,400 core-seconds: on 8 cores about 3 to 4 minutes, on two about 12 minutes, with the
DRC, which does not spread over cores, and the stages measured above added. A first venv
install adds the pip download once. Both stay well inside the 50-minute budget; the
projection is replaced by a measured table when the biquad is drawn (build order, step 4).

## 5. Open

- The fault check's real cost is unknown until the first [[fault]] exists (issue 3).
- DRC of a full cap array may not scale with area as assumed; the first biquad layout run
  will show it.
