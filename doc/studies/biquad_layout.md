# The biquad's layout

## 1. Question

This study draws the biquad as one cell from the project's own cells, vdta1, vdta2, the
array of C1 and C2 and the rppd segments of R1 and R2. It then runs every bench of "The
biquad on its schematic" on the extracted cell at the five corners and over 30 fixed-seed
mismatch samples at tt. Section 7 explains the move from the schematic's figures by the
extracted capacitance. Section 8 records the re-centring of C1 and C2, and section 13 the
attempts at the stretch row area. Section 15 gives the guard rings and their check, and
section 16 the four planted layout faults.

## 2. Runs

Every figure names its run. All runs used ngspice 45, Magic 8.3, the kit's KLayout decks and
the ihp-sg13g2 models on this machine.

| run | tree | command |
|---|---|---|
| L1 | commit 2c8c202 with 82 and 47 units, the array in 9 rows and the channel lines 1.2 um apart | `signoff run signoff/biquad.toml` on 8 cores |
| L2 | commit 2c8c202 with the array in 9 rows and the channel lines 1.2 um apart | `signoff run signoff/biquad.toml` on 8 cores |
| L3 | commit 2c8c202 with the array in 11 or 13 rows and the lines 0.8 or 1.2 um apart | a Magic build, `signoff run --only drc,lvs` and `signoff extract` for each |
| L4 | commit 2c8c202 | `signoff run signoff/biquad.toml` on 8 cores |
| L5 | commit 76c385b, whose netlists and layouts are L4's | `doc/studies/biquad_layout.sh` on 6 cores |
| L6 | commit 7e36b65, on a copy of signoff/biquad.toml whose faults build with `make netlists` | `signoff run --only faults` on 6 cores |
| L7 | commit ad5acdf, the array in its substrate ring and six faults | the signoff and rings stages of run B12 |
| B11 | commit 76c385b, whose netlists and layouts are L4's | `.ci/run` on a clean clone under `taskset -c 0,1` ("CI budget") |
| B12 | commit ad5acdf | `.ci/run` on a clean clone under `taskset -c 0,1` ("CI budget") |
| L8 | commit 3a1134d, the pairs' base risers 0.24 um from the emitter plate | `make signoff` and `make rules` on 8 cores |
| L9 | commit 4ec63d9, L8 with the benches' noopiter | `make signoff` and `make rules` on 8 cores |

Sections 5 to 12 are of runs L4 and L5, before the array had its substrate ring. The ring
moves every part above the array up by 2.22 um. Sections 3 and 4 describe the cell with the
ring, and section 15 gives the rows measured with it.

## 3. Floorplan

vdta1 is mirrored, so that its port buses and vdta2's end at one channel between them.
There each net has one vertical Metal4 line, 0.8 um from the next. The lines of N1, IN2 and
IOUT drop to a band of Metal5 runs over the array, where N1 and IN2 reach the array's C1 and
C2 spines. The TopMetal1 spines rise to them. The other lines rise past vdta1, which is
25.6 um shorter than vdta2, to R1 and R2 and to the bias pins on the top edge. The line of
the outputs tied to VDD runs beside vdta1's VSS spine, with VCM's line as its only
neighbour.

The parts and their places follow, in um, from the cell's lower-left corner.

| part | cell | place (x, y) | size (w x h) | area (um^2) |
|---|---|---|---|---|
| substrate ring of the array, 0.5 um of contacted p-tap on VSS | biquad_ring | 0, 0 | 138.93 x 144.65 | |
| C1 and C2, 86 and 45 units of 0.1 pF and 64 dummies in a 15 x 13 grid with its ring | cap_c1c2 | 2.22, 2.22 | 134.49 x 140.21 | 18,857 |
| VDTA1, mirrored | vdta1 | 0, 151.23 | 53.08 x 158.68 | 8,423 |
| channel, 11 Metal4 lines | (top cell) | 53.08, 151.23 | 10.00 x 184.27 | 1,843 |
| VDTA2 | vdta2 | 63.08, 151.23 | 79.88 x 184.27 | 14,719 |
| R1, 5 segments of 1 x 9.85 um and a dummy at each end | rppd_r1 | 21.32, 313.91 | 11.16 x 12.67 | 141 |
| R2, 9 segments of 1 x 10.79 um and a dummy at each end | rppd_r2 | 34.48, 313.91 | 16.60 x 13.61 | 226 |
| biquad, drawn from y = 0.83 up | biquad | 0, 0 | 142.96 x 338.50 | 48,273 |

The ring's cell reserves 0.83 um outside its tap, which holds no shape, so the biquad's
bounding box starts there. Its area is that of the box, 142.96 x 337.67 um. The picture is
`doc/studies/biquad_floorplan.png`, written by `doc/studies/biquad_floorplan.py` from the
GDS of commit ad5acdf. It shows Activ, NWell, GatPoly, Metal1, Metal4, Metal5, MIM and both top
metals.

![The biquad's layout](biquad_floorplan.png)

## 4. Ports and rails

Every port is a label on metal in the top cell, at the cell's edge.

| port | layer | edge | place |
|---|---|---|---|
| IN1, IN3, VCM | Metal3 | left | y = 311.11, 311.91, 328.72 |
| IN2, IOUT | Metal5 | left | y = 144.43, 146.03 |
| IB1 to IB4 | Metal4 | top | x = 55.68, 56.48, 57.28, 58.08 |
| VDD | Metal1 rail, full width | top | y = 336.50 to 337.50 |
| VSS | Metal1 rail, full width | between the array and the VDTAs | y = 149.23 to 150.23 |

The VSS rail joins both VDTAs' VSS spines, the array's right TopMetal1 VSS spine and, by a
Metal1 riser from its top right corner, the array's substrate ring. R1's and R2's substrate
rings reach vdta1's VSS spine on Metal1. The biquad is clean in signoff's DRC and LVS (161
devices and 11 ports match, runs L4 and L7), in `make klvs` (runs B11 and B12) and in
`make rules` (run L9). The schematic holds R1 and R2 as the same rppd segments and dummies;
the array's dummies are shorted, which both LVS runs drop.

Each npn13G2's emitter is a Metal2 plate 1.85 um wide, with the collector and base risers,
1.4 um wide, above and below it. Both risers end 0.24 um from the plate, the space of M2.e
for lines wider than 0.39 um facing over more than 1 um. The kit's deck does not measure
the space between two wide lines, so `make rules` stands in for it there.

## 5. Extracted capacitance of the filter nodes

The extracted totals of run L5 follow, from `taflay.checks.coupling` on the biquad and on
each VDTA extracted alone. The VDTAs' share is the sum of their pins on the node; the top
level is the rest.

| node | net | total (fF) | to VDD (fF) | the VDTAs' share (fF) | top level (fF) |
|---|---|---|---|---|---|
| N1 (C1) | n1 | 399.62 | 9.40 | 79.49 | 320.13 |
| N2 (C2) | IN2 | 319.21 | 3.26 | 52.72 | 266.49 |
| N3 (R1) | IN1 | 114.94 | 4.86 | 89.77 | 25.17 |
| N4 (R2) | IN3 | 91.20 | 1.50 | 67.41 | 23.79 |
| output | IOUT | 46.26 | 1.75 | 27.79 | 18.47 |

N1 and IN2 share 143.95 fF, the array's C1 to C2 coupling; IN2 and IOUT share 20.71 fF and
IN1 and IN3 14.00 fF. The top-level wiring on IN1 and IN3 is under its budget of 30 fF. In
run L3 the channel's lines 1.2 um apart gave IN1 and IN3 4.2 and 4.6 fF less.

## 6. Schematic against extracted

The figures of run L5 at the five corners follow, the schematic's first.

| corner | f0 (MHz) | Q | LP gain (dB) | f0 at k 0.40 / 2.50 (MHz) | Q least / greatest over k |
|---|---|---|---|---|---|
| tt | 1.6120, 1.5847 | 0.7348, 0.7101 | -0.0223, -0.0223 | 0.6422 / 4.0761, 0.6158 / 4.2375 | 0.7306 / 0.7361, 0.7056 / 0.7196 |
| slow_hot | 1.4346, 1.4146 | 0.7536, 0.7306 | -0.0532, -0.0532 | 0.5693 / 3.4836, 0.5478 / 3.6085 | 0.7476 / 0.7544, 0.7271 / 0.7369 |
| slow_cold | 1.4676, 1.4495 | 0.7341, 0.7113 | -0.0322, -0.0322 | 0.5836 / 3.7087, 0.5627 / 3.8759 | 0.7310 / 0.7365, 0.7053 / 0.7217 |
| fast_cold | 1.8104, 1.7703 | 0.7236, 0.6980 | -0.0101, -0.0101 | 0.7230 / 4.5713, 0.6895 / 4.7302 | 0.7190 / 0.7262, 0.6936 / 0.7083 |
| fast_hot | 1.7681, 1.7238 | 0.7398, 0.7137 | -0.0175, -0.0175 | 0.7043 / 4.4708, 0.6699 / 4.5884 | 0.7352 / 0.7411, 0.7125 / 0.7240 |

PSRR, supply and VCE follow, again the schematic's first. Supply and VCE are the same on
both to the digits shown.

| corner | PSRR LP (nA) | PSRR BP (nA) | supply (uA) | VCE least / greatest (V) |
|---|---|---|---|---|
| tt | 1.914, 6.898 | 1.966, 7.047 | 57.24 | 0.4772 / 0.5643 |
| slow_hot | 2.031, 6.464 | 2.089, 6.622 | 63.96 | 0.5124 / 0.6179 |
| slow_cold | 1.904, 6.698 | 1.958, 6.832 | 49.19 | 0.4477 / 0.5114 |
| fast_cold | 1.901, 7.129 | 1.944, 7.279 | 55.90 | 0.4545 / 0.5541 |
| fast_hot | 1.930, 6.696 | 1.980, 6.835 | 72.59 | 0.5169 / 0.6644 |

With the re-centred C1 and C2 the schematic's Q is now high, 0.7536 at slow_hot against
0.7777. The rows hold the extracted netlist, whose Q lies at the band's centre. The
extracted band-pass peaks at 1.029 at tt against 1.006 on the schematic.

## 7. The shift at tt

At tt the schematic reads f0 1.6120 MHz and Q 0.7348, and the extracted biquad 1.5847 MHz
and 0.7101 (run L5). The stand-in of "The VDTAs vdta1 and vdta2", the extracted VDTAs with
the schematic's R1, R2, C1 and C2, reads 1.6450 MHz and 0.7233 in run L5. The VDTAs thus
raise f0 by 2.05 % and lower Q by 1.56 %, through their sections' delay and their own node
capacitance. The top level then lowers f0 by 3.67 % and Q by 1.82 %. The LP gain does not
move: -0.02227 dB on the schematic, -0.02229 dB extracted.

With a coupling Cc between N1 and N2 and gm1 = gm2, the node equations give the
denominator s^2 (C1 C2 + Cc (C1 + C2)) + s (gm4 gm2 / G2) (C2 + Cc) + gm1 gm2. Cc enters
f0 nearly as a capacitance added to both nodes, and the damping term as one added to C2.
`doc/studies/biquad_shift.py` solves the four filter nodes with ideal transconductors at the
design values and the units' 8.596 and 4.498 pF. It adds every extracted capacitance between
two filter nodes and from a filter node to any other net, which counts as ground. Its solve
of that denominator agrees with the closed form within 1e-6
(tests/test_topology.py). Its figures of run L5 follow.

| strays | f0 (MHz) | Q | f0, Q against the VDTAs' own |
|---|---|---|---|
| none | 1.5888 | 0.7384 | -0.88 %, +0.92 % |
| the VDTAs' own (the stand-in's) | 1.6029 | 0.7317 | |
| the VDTAs' and the top level's C1 to C2 coupling | 1.5650 | 0.7262 | -2.36 %, -0.75 % |
| the VDTAs' and the top level's from N1 and IN2 to ground | 1.5658 | 0.7292 | -2.32 %, -0.34 % |
| the VDTAs' and the top level's on IN1 and IN3 | 1.6154 | 0.7260 | +0.78 %, -0.78 % |
| the extracted biquad's | 1.5411 | 0.7185 | -3.86 %, -1.80 % |

From the VDTAs' strays to the biquad's the calculation moves f0 by -3.86 % and Q by
-1.80 %, against -3.67 % and -1.82 % measured. Both agree within a third of the shift. The
coupling and the grounded load on N1 and IN2 each take about 2.3 % off f0. The 25 and 24 fF
on IN1 and IN3 raise f0 by 0.8 %, as any delay in the loops does, and take as much off Q.

## 8. Re-centring

The first drawing's Q was low. In run L1, with 82 and 47 units, Q read 0.6786 at tt, 0.6674
at fast_cold, and 0.6361 at sample 19 of 30, under the row's 0.6363. From section 7, the
array's coupling and the wiring load C2 more than C1 in proportion. The cause is mended in
the units: C1/C2 rises and C1 C2 stays. The attempts follow.

| attempt | change | run | f0 over the corners (MHz) | Q over the corners | Q over 30 samples | rows |
|---|---|---|---|---|---|---|
| 1 | the design's 82 and 47 units | L1 | 1.4147 to 1.7684 | 0.6674 to 0.6983 | 0.6361 to 0.7078 | q_butterworth_mc misses |
| 2 | 86 and 45 units: C1/C2 +9.5 %, C1 C2 +0.4 % | L2 | 1.4118 to 1.7663 | 0.6990 to 0.7317 | 0.6656 to 0.7422 | every row met |
| 3 | the same, array in 13 rows, lines 0.8 um apart (section 13) | L4 | 1.4146 to 1.7703 | 0.6980 to 0.7306 | 0.6464 to 0.7548 | every row met |

The half-band of f0 is 0.2388 MHz. In run L4 f0 keeps 0.0614 MHz at slow_hot and 0.0605 MHz
at fast_cold, 25.7 % and 25.4 % of it. The mismatch spread changed between attempts 2 and 3
because the new array renumbers the extracted devices. Each sample's mismatch draw then
falls to other devices.

## 9. Mismatch over 30 samples

The spreads at tt of run L5 follow, the schematic's first.

| figure | schematic: least to greatest (sigma) | extracted: least to greatest (sigma) |
|---|---|---|
| LP gain (dB) | -0.2203 to 0.1859 (0.0978) | -0.2465 to 0.1825 (0.0936) |
| f0 (MHz) | 1.5438 to 1.6489 (0.0278) | 1.5081 to 1.6362 (0.0335) |
| Q | 0.6902 to 0.7672 (0.0186) | 0.6464 to 0.7548 (0.0214) |
| PSRR LP (nA) | 1.825 to 2.016 (0.057) | 6.635 to 7.336 (0.198) |
| PSRR BP (nA) | 1.875 to 2.070 (0.059) | 6.774 to 7.482 (0.200) |

ota2's ON2/ON1, the own row ota_ratio_mc, spans 0.9785 to 1.0356 (run L4).

## 10. Margins

`taflay.margins` reads signoff's values and the rows' limits. Its table of run L4 follows.
The room is the distance to the nearer limit. The share divides it by the band where a row
has two limits, and by its one limit otherwise.

| row | worst place | value | room | share |
|---|---|---|---|---|
| lp_gain | slow_hot | -0.05322 dB | 0.4468 dB | 44.7 % |
| f0_nominal | fast_cold | 1.7703 MHz | 0.0605 MHz | 12.7 % |
| q_butterworth | slow_hot | 0.7306 | 0.0471 | 33.3 % |
| tune_f0_low | fast_cold | 0.6895 MHz | 0.1105 MHz | 13.8 % |
| tune_f0_high | slow_hot | 3.6085 MHz | 0.4085 MHz | 12.8 % |
| tune_q_min | fast_cold | 0.6936 | 0.0573 | 9.0 % |
| tune_q_max | slow_hot | 0.7369 | 0.0408 | 5.2 % |
| psrr_lp | fast_cold | 7.129 nA | 12.87 nA | 64.4 % |
| psrr_bp | fast_cold | 7.279 nA | 12.72 nA | 63.6 % |
| supply_current | fast_hot | 72.59 uA | 7.41 uA | 9.3 % |
| vce_max | fast_hot | 0.6644 V | 0.3356 V | 33.6 % |
| vce_min | slow_cold | 0.4477 V | 0.1477 V | 49.2 % |
| lp_gain_mc | sample 30 | -0.2465 dB | 0.2535 dB | 25.3 % |
| f0_nominal_mc | sample 26 | 1.5081 MHz | 0.1549 MHz | 32.4 % |
| q_butterworth_mc | sample 30 | 0.6464 | 0.0101 | 7.1 % |
| psrr_lp_mc | sample 13 | 7.336 nA | 12.66 nA | 63.3 % |
| psrr_bp_mc | sample 13 | 7.482 nA | 12.52 nA | 62.6 % |
| lp_gain_ratio | slow_hot | 0.9938 | 0.0497 | 43.2 % |
| ota_gm | slow_hot | 61.32 uS | 2.33 uS | 37.5 % |
| ota_delay | slow_hot | 0.7727 ns | 0.3273 ns | 29.8 % |
| ota_ratio | fast_hot | 0.99994 | 0.0558 | 48.5 % |
| ota_ratio_mc | sample 14 | 1.0356 | 0.0237 | 20.6 % |

The least room is Q's: sample 30 lies 3.1 sigma under the samples' mean of 0.7113, and
tune_q_max keeps 5.2 % at slow_hot.

## 11. Faults

Both schematic-side faults build with `make netlists top`, which redraws the biquad and
every cell below it from the patched sources, so that signoff extracts the copy's own
layout. In run L4 cascode_removed read vce_max 2.25 to 2.37 V over the corners (at most
1 V) and gm4_tail_doubled Q 0.317 to 0.333 (at least 0.6363): both caught. Run L6 gave both
faults the build `make netlists` alone, on a copy of the configuration: both survived, as
the copy's extraction was of the unpatched layout.

## 12. Operating point

In these runs the benches' start was the schematic's: signoff renamed its nets for the
extracted netlist, while the HBTs' thermal nodes, which the extraction renumbers, were left
unset with a warning. The start is now made from the extracted netlist itself, with the same
iterations at every corner ("The biquad's five responses and its bias gains", section 7).
Every run of run L5 converged. The cold corners converged directly, fast_hot by
dynamic gmin stepping, and tt, slow_hot and every sample by true gmin stepping. The op
bench's runs follow.

| corner | how | iterations | analysis (s) |
|---|---|---|---|
| tt | true gmin stepping | 2,217 | 2.27 |
| slow_hot | true gmin stepping | 1,906 | 2.94 |
| slow_cold | direct | 23 | 0.07 |
| fast_cold | direct | 21 | 0.07 |
| fast_hot | dynamic gmin stepping | 1,243 | 1.89 |

On the schematic the op converges directly, at every corner and sample in the VDTA study
(section 7) and at tt and slow_hot in 21 and 27 iterations in a probe on commit 2c8c202.
The 14 shorted npn13G2 dummies of the layout cause the stepping, as that study found.
Probes on run L1's op deck at tt, not kept, gave 21 iterations once the dummies were taken
out of a copy of the netlist, and 2,217 with one of them left in. Holding every HBT's
thermal node, and the dummies' own, at zero rise through the extracted names changed
nothing; a Newton limit of 500 or 2,000 iterations and source stepping did not help either.
The dummies stay, for the reason given there, and the case stays a listed miss.

Since run L9 the benches go to gmin stepping from the start at once (ngspice's option
noopiter). In run L8 the pairs' new base risers moved the high end of the psrr_tune bench
at fast_hot from k = 1.80112 to 1.80113. There Newton from the start failed, and after it
dynamic and true gmin stepping, source stepping and the transient op, so the bench gave no
value. Gmin stepping from the start converged at that k. Probes on run L8's deck at
fast_hot, not kept, ran the op at 140 values of k from 1.80080 to 1.80150 in steps of
0.000005. With Newton first only 1.80113 failed, and with noopiter none did. Over 200
random k from 0.45 to 1.85 at each of fast_cold and tt and 400 at fast_hot, neither way
failed. Newton from the start still converges at the cold corners, and the benches no
longer use it there. The op bench's runs in run L9 follow.

| corner | how | iterations |
|---|---|---|
| tt | true gmin stepping | 2,115 |
| slow_hot | true gmin stepping | 1,919 |
| slow_cold | true gmin stepping | 1,775 |
| fast_cold | true gmin stepping | 1,773 |
| fast_hot | dynamic gmin stepping | 813 |

## 13. Area

The stretch row area asks at most 30,000 um^2. vdta1, vdta2 and the array alone take
42,000 um^2, so the row is out of reach with the parts as drawn. The attempts follow.

| attempt | change | run | size (um) | area (um^2) |
|---|---|---|---|---|
| 1 | the first drawing: the array in 9 rows, 171.89 um wide, over both VDTAs | L1 | 171.89 x 298.88 | 51,374 |
| 2 | the array in 11 rows, 153.19 um wide | L3 | 153.19 x 317.58 | 48,650 |
| 3 | the array in 13 rows, 134.49 um wide, and the channel's lines 0.8 um apart, so that the VDTAs set the width | L3, kept in L4 | 142.96 x 336.28 | 48,075 |

A probe of run L3 with the array in 13 rows and the lines 1.2 um apart gave 49,420 um^2;
it is not kept. The array's own stretch row cap_array_area (at most 18,000 um^2) misses in
13 rows at 18,857 um^2, against 17,672 in 9, since its ring grows. Attempt 3 leaves the
empty area inside the VDTAs and the strip over vdta1 that only R1 and R2 use. The row would
need the VDTAs' sections packed side by side, or the array beside them at a VDTA's height.
The best figure without rings round the array is attempt 3's. The array's substrate ring
(section 15) then adds 198 um^2, to 48,273 um^2 in run L7, which is the figure that
signoff prints now. The pending list holds both stretch rows as taflay:stretch rows.

## 14. Density

Run L5 ran signoff's DRC once with `density = true` on the biquad. Seven global density
rules miss: AFil.g (Activ at least 35 %), GFil.g (GatPoly at least 15 %), M1.j to M4.j
(Metal1 to Metal4 at least 35 %) and TM2.c (TopMetal2). Metal5 and TopMetal1 pass, through
the array's bottom sheet and plates. The biquad is not a finished tile. A tile would need
filler of Activ, GatPoly, Metal1 to Metal4 and TopMetal2 outside the devices, kept off the
array and the pairs' rings, and then its DRC and extraction again, since filler next to a
filter node adds to the capacitance of section 5.

## 15. Guard rings

Every npn13G2 of the biquad lies in a substrate ring, a closed loop of contacted p-tap on VSS
outside NWell, drawn by the guard_ring primitive. That ring lies in an n-well ring, a loop of
contacted n-tap on VDD in NWell. The array of C1 and C2 now lies in a substrate ring of its
own, cell biquad_ring, which joins the VSS rail by a Metal1 riser at its top right corner.
Its top side runs under the band of Metal5 runs, so the ring lifts the rest of the cell by
its hole's offset of 2.22 um, not by its whole width.

`make check-rings` (taflay/checks/guard_rings.py) reads build/gds/biquad.gds with KLayout.
It leaves out the shapes of kit cells: the npn13G2 read from the kit's GDS, whose own p+
ring is closed but has no contact, and the cells of Magic's kit generators. A ring is a
polygon of tap diffusion with a hole and a contact under Metal1 on it. Its output on run
L7 follows.

    rings biquad: npn13G2 50 of 50 in a p-tap ring inside an n-tap ring
    rings biquad: cmim 195 of 195 in a p-tap ring
    rings: pass

The 50 npn13G2 are the schematic's 36 and the 14 shorted dummies, one at each end of the
seven pair rows. The 195 MIMs are the array's 15 x 13 grid with its ring of dummy units.
tests/test_guard_rings.py counts both apart from the check: the HBTs from the schematic
and from the GDS's TRANS shapes, the MIMs from the array's grid. Its small layouts drawn
with klayout.db cover each ring kind deleted in turn, a ring cut open by a gap of one
contact, a ring without a contact, a p-tap ring in NWell, a device outside every ring, two
devices of which one is enclosed in both orders, the kit cell's ring alone (also the real
cell read from the kit's GDS), and a missing and a garbled GDS. Each fails as it should.

![One pair's rings](guard_rings_pair.png)

The picture shows vdta1's replica pair: six npn13G2 with their own p+ rings, the substrate
ring round them and the n-well ring round that. `doc/studies/guard_rings_view.py` draws it
and the array's lower left corner inside its ring (guard_rings_array.png) from the GDS of
commit ad5acdf.

The ring leaves the rows where they were. The figures of run L7 follow.

| corner | f0 (MHz) | Q | LP (dB) | f0 at k 0.40 / 2.50 (MHz) | Q least / greatest over k | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 1.5846 | 0.7101 | -0.0223 | 0.6158 / 4.2373 | 0.7056 / 0.7196 | 57.24 |
| slow_hot | 1.4145 | 0.7306 | -0.0532 | 0.5477 / 3.6083 | 0.7271 / 0.7369 | 63.96 |
| slow_cold | 1.4494 | 0.7112 | -0.0322 | 0.5627 / 3.8757 | 0.7052 / 0.7216 | 49.19 |
| fast_cold | 1.7701 | 0.6980 | -0.0101 | 0.6894 / 4.7298 | 0.6935 / 0.7082 | 55.90 |
| fast_hot | 1.7237 | 0.7136 | -0.0175 | 0.6699 / 4.5881 | 0.7124 / 0.7240 | 72.59 |

Against run L4 (section 6), f0 moves by at most 0.02 % and Q by at most 0.0001. PSRR reads
6.46 to 7.13 nA (LP) and 6.62 to 7.28 nA (BP), and VCE 0.4477 to 0.6644 V, as before. The
30 samples at tt read LP -0.2691 to 0.2012 dB, f0 1.4664 to 1.6178 MHz and Q 0.6832 to
0.7449. These moved as in section 8, since the ring renumbers the extracted devices and each
sample's draw falls to others. `taflay.margins` on run L7 puts the least room at tune_q_max
(5.2 % at slow_hot); the mismatch rows keep 23.1 % (lp_gain_mc), 23.7 % (f0_nominal_mc)
and 23.2 % (q_butterworth_mc).

## 16. Layout faults

Four planted faults test the checks on the drawn biquad. Each is a patch in tests/faults/
that signoff applies to a copy, built with `make top`, which redraws the biquad and every
cell below it. The faults and signoff's verdicts in run L7 follow.

| fault | the patch | caught by | verdict |
|---|---|---|---|
| mirror_output_open | the Via2 from one tail unit's drain to E1 left out of ota2's tail mirror (gm3) | lvs | sg13_hv_nmos 32 in the layout and 31 in the schematic, 62 nets against 61, the open drain at (82.83, 152.18) |
| zplus_short | a Metal1 bar with via stacks from the N1 line to the VCM line in the channel | lvs | 60 nets against 61, n1's devices on VCM |
| metal_spacing_cut | both VDTAs 0.1 um over the VSS rail, so their VDD spines end 0.1 um from it | drc | M1.b (0.18 um) at 4 places, the first at (0.575, 150.28) |
| guard_ring_deleted | the n-well ring of vdta1's replica pair left out | `make check-rings` | 6 npn13G2 not enclosed, "no n-tap ring around its p-tap ring"; 44 of 50 |

With them the faults check passed 6 of 6 in run L7, the two schematic faults of section 11
included. guard_ring_deleted keeps LVS and DRC clean, so only the ring check can catch it.

`make rules` on a copy with metal_spacing_cut fails, in a probe on commit 4ec63d9: M1.e,
0.100 um at (38.960, 150.280) against 0.22 um. The Metal1 along each VDTA's lower edge and
the rail are both wide and face each other over 73.9 and 110.3 um. `make check-rings`
passes on that copy.

## 17. CI time

Run B11 passed in 517 s on two cores with an empty HOME. Its signoff stage took 353 s, of
which the biquad's spec check took 297 s and its faults 21 s. Run B12, with the four layout
faults and the ring check, passed in 570 s. Its signoff stage took 385 s, of which spec
took 297 s and the six faults 54 s. "CI budget" gives every stage.

## 18. Open

- The operating point of the extracted biquad needs gmin stepping at 27 C and over (listed
  miss taflay:miss:start_extracted).
- The stretch rows area and cap_array_area stay unmet (section 13); signoff prints both at
  every run, and the pending list holds both.
- The check counts a ring by its shape and contacts. It does not see which net a ring is on,
  which LVS judges.
