# The biquad on its schematic

## 1. Question

This study runs the five benches of the biquad on its schematic at the five corners of the
specification and over 30 fixed-seed mismatch samples at tt. Each figure is set against eq.
(8) of "Electronically Adjustable Triple-Input Single-Output Filter with Voltage
Differencing Transconductance Amplifier" (f0 = 1.5920 MHz, Q = 0.7055) and against its row.
The layout and its extraction come later, so every figure here is the schematic's.

## 2. Benches

Each bench is a plain ngspice deck rendered from benches/templates into build/benches. It
feeds the biquad from VDD = 3.3 V with IB1 to IB4 from benches/bias_source.sp, holds IOUT at
VCM and counts I(IOUT) positive into the pin. AC sweeps take 20 points a decade, and
crossings are interpolated by `meas ... WHEN`.

| bench | set-up | figures |
|---|---|---|
| op | operating point | idd_ua, the current out of the VDD source; in1_mv to in3_mv, each input's offset from VCM |
| lp | 1 A AC into IN2 | gain_db = 20 log10 \|I(IOUT)\| at 10 kHz; ratio = Re I(IOUT)/I(IN2) there, signed |
| bp | 1 A AC into IN3 | f0_mhz = sqrt(fl fu) and q = f0/(fu - fl), from the -3 dB crossings about the peak |
| tune | IB1 = IB2 = k x nominal over 11 log-spaced k from 0.40 to 2.50, one deck (`alterparam`) | f0_low_mhz, f0_high_mhz, q_min, q_max; points, the k measured |
| psrr | 10 mV AC on VDD; 1 Mohm to VCM on IN2 (LP) or IN3 (BP), the other inputs open | lp_na and bp_na, the peak \|I(IOUT)\| from 10 kHz to 10 MHz |

The own row lp_gain_ratio (signoff/biquad.toml) holds lp.ratio to lp_gain's band, 0.9441 to
1.0593, so an inverted output fails while its gain passes. The name follows the locked
pending row biquad:spec:lp_gain*, which is the only row that may cover it while the biquad
has no layout.

tests/test_biquad_benches.py runs every bench on tests/cases/ideal_biquad.sp, a behavioural
circuit of eqs. (2) to (7). f0 and Q read within 1 % of eq. (8) at the design point, on the
grid point 10^6.2 Hz, at 1.679 MHz between two grid points, with C at +10 % and -10 %, and
at every k of the tuning list. The largest error is Q at 1.679 MHz, 0.73 % low: the sampled
peak lies under the true one, so the -3 dB level does too and the band reads wide. The LP
gain reads 0 dB within 0.05 dB and its ratio +1. An inverted output reads -1. PSRR agrees
within 0.2 % with a nodal solve (taflay/topology.py) of a known conductance from VDD. The
supply current of the schematic at tt agrees within 1 % with the hand sum of tails,
references and replicas. Each figure also has a case just past its row, and a missing,
garbled or crossing-free cell voids the run.

## 3. Runs

Every figure below names its run. Runs Q0 to Q2 ran on the tree of commit f0be939 and runs
Q3 and Q4 on that of commit 5b168a3, which changes no netlist at a 1:4 tail. All used
ngspice 45 and the kit's ihp-sg13g2 0.3.0 models on 8 cores.

| run | design | command |
|---|---|---|
| Q0 | ota2 at two npn13G2 a side, as the OTA section study built it | `doc/studies/biquad.sh 2` |
| Q1 | ota2 at four a side, the design | `doc/studies/biquad.sh` |
| Q2 | Q1's bp bench with the earlier start, IB1 to IB4 and IN1 to IN3 alone | the bp deck's .nodeset cut to those seven nodes, then `signoff sim signoff/biquad.toml bp --schematic` |
| Q3 | the schematic with tests/faults/gm4_tail_doubled.patch applied | Q1's bp deck at tt in plain ngspice, the patched biquad rendered by taflay.netlist.render |
| Q4 | the faults check of the whole sign-off | `signoff run signoff/biquad.toml` |

## 4. Corners

The figures of run Q1 at each corner follow. The tuning ends are the least and greatest f0
over the list, and Q at an end is Q at k = 0.40 or k = 2.50.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot | eq. (8) | row |
|---|---|---|---|---|---|---|---|
| bp.f0_mhz | 1.6124 | 1.4384 | 1.4703 | 1.8072 | 1.7680 | 1.5920 | 1.3532 to 1.8308 |
| bp.q | 0.7044 | 0.7186 | 0.7019 | 0.6970 | 0.7093 | 0.7055 | 0.6363 to 0.7777 |
| lp.gain_db | -0.0223 | -0.0534 | -0.0323 | -0.0100 | -0.0175 | 0 | -0.5 to 0.5 |
| lp.ratio | 0.9974 | 0.9938 | 0.9963 | 0.9988 | 0.9980 | 1 | 0.9441 to 1.0593 |
| tune.f0_low_mhz | 0.6432 | 0.5713 | 0.5854 | 0.7227 | 0.7052 | 0.6368 | at most 0.8 |
| Q at k = 0.40 | 0.7060 | 0.7175 | 0.7024 | 0.7002 | 0.7113 | 0.7055 | |
| tune.f0_high_mhz | 4.0838 | 3.5057 | 3.7262 | 4.5743 | 4.4753 | 3.9801 | at least 3.2 |
| Q at k = 2.50 | 0.6978 | 0.7069 | 0.6934 | 0.6882 | 0.7044 | 0.7055 | |
| tune.q_min | 0.6943 | 0.7069 | 0.6934 | 0.6860 | 0.7011 | 0.7055 | at least 0.6363 |
| tune.q_max | 0.7060 | 0.7193 | 0.7049 | 0.7002 | 0.7118 | 0.7055 | at most 0.7777 |
| psrr.lp_na (nA) | 4.945 | 5.254 | 4.716 | 5.046 | 5.411 | | at most 20 |
| psrr.bp_na (nA) | 5.016 | 5.336 | 4.791 | 5.114 | 5.479 | | at most 20 |
| op.idd_ua (uA) | 57.24 | 63.96 | 49.19 | 55.90 | 72.59 | 57.18 (hand, tt) | at most 80 |

f0 at tt lies 1.3 % over eq. (8). The pairs' excess delay raises it, as the plan's section
on section bandwidth expects. At k = 2.50 f0 is 2.6 % over k times eq. (8) and Q is 1 %
lower, since the delay grows with f0. The corners move f0 by -10.8 % (slow_hot) and +12.1 %
(fast_cold), mostly C and R of the kit's corners. Q stays within 2 % of eq. (8) at every
corner. No input sits more than 4.1 mV from VCM (slow_hot, IN2), so no section latched.

## 5. Mismatch, 30 samples at tt

The _mc rows hold for each of 30 fixed-seed samples. Run Q1 gives the figures below; sigma
is signoff's.

| figure | least | greatest | sigma | row |
|---|---|---|---|---|
| lp.gain_db | -0.1869 | 0.1356 | 0.0867 | -0.5 to 0.5 |
| lp.ratio | 0.97867 | 1.0157 | 0.00995 | |
| bp.f0_mhz | 1.5459 | 1.6873 | 0.0330 | 1.3532 to 1.8308 |
| bp.q | 0.67892 | 0.74134 | 0.0154 | 0.6363 to 0.7777 |
| psrr.lp_na (nA) | 4.713 | 5.217 | 0.116 | at most 20 |
| psrr.bp_na (nA) | 4.772 | 5.274 | 0.119 | at most 20 |

### 5.1 The LP spread

Run Q0 is the design as the OTA section study left it, two npn13G2 a side in each of ota2's
pairs. It missed lp_gain_mc. Sample 11 read -0.569 dB against -0.5 dB, and the 30 samples
spread from -0.569 to 0.163 dB with a sigma of 0.138 dB.

The LP gain at DC is gm3 of pair B (ON2) over gm3 of pair A (ON1). The filter's DC loop sets
IN1 so that pair A's side-1 current equals its load, so pair A sits balanced whatever its
offset. Pair B shares the inputs and sits off balance by the two pairs' offset difference,
and a pair's gm falls as sech^2 of that. The kit models 10 % sigma of emitter area a device,
2.6 mV of VBE, whatever the device's size. Sample 11 split pair B's tail 5.07 to 3.28 uA (an
11.3 mV imbalance), which cost 4.6 % of its gm, and its tails differed by 1.6 %, so the
product came to 0.939. An operating-point probe of that sample's deck read these currents.

Four devices a side halve the variance of each pair's offset, so the offset difference falls
from 3.7 to 2.6 mV sigma by calculation. Its cost is square in it, so a 3-sigma sample loses
2.2 % instead of 4.4 %. Run Q1 is that design. Its worst sample reads -0.187 dB and sigma
falls to 0.087 dB. Nothing else moves by more than the sample spread, apart from gm3. Each
device now carries half the current and sits closer to the ideal Ic/2VT. f0 goes as
sqrt(gm3/G1) and rises 0.36 % at tt, so gm3 rose about 0.7 %. f0 at fast_cold rises from
1.8011 (Q0) to 1.8072 MHz (Q1). ota2 grows from 4,243 to 5,188 um^2 and vdta2 from 10,240 to
12,523 um^2 (signoff's figures). Both stay clean in signoff's DRC and LVS and in make klvs.

## 6. Margins

Each row's margin at its worst corner or sample is given below. A two-sided row's margin is
a share of its band. A one-sided row's margin is a share of its limit, except that
tune_q_min and tune_q_max are shares of the Q band, 0.1414, whose halves they are. All
figures are from run Q1.

| row | worst at | figure | margin | share |
|---|---|---|---|---|
| lp_gain | slow_hot | -0.0534 dB | 0.447 dB | 44.7 % |
| lp_gain_ratio | slow_hot | 0.99382 | 0.0497 | 43.2 % |
| f0_nominal | fast_cold | 1.8072 MHz | 0.0236 MHz | 4.9 % |
| q_butterworth | slow_hot | 0.71855 | 0.0592 | 41.8 % |
| tune_f0_low | fast_cold | 0.7227 MHz | 0.0773 MHz | 9.7 % |
| tune_f0_high | slow_hot | 3.5057 MHz | 0.306 MHz | 9.6 % |
| tune_q_min | fast_cold | 0.68598 | 0.0497 | 35.1 % |
| tune_q_max | slow_hot | 0.71927 | 0.0584 | 41.3 % |
| psrr_lp | fast_hot | 5.411 nA | 14.59 nA | 72.9 % |
| psrr_bp | fast_hot | 5.479 nA | 14.52 nA | 72.6 % |
| supply_current | fast_hot | 72.59 uA | 7.41 uA | 9.3 % |
| lp_gain_mc | sample 2 | -0.1869 dB | 0.313 dB | 31.3 % |
| f0_nominal_mc | sample 5 | 1.6873 MHz | 0.1435 MHz | 30.0 % |
| q_butterworth_mc | sample 24 | 0.74134 | 0.0364 | 25.7 % |
| psrr_lp_mc | sample 5 | 5.217 nA | 14.78 nA | 73.9 % |
| psrr_bp_mc | sample 5 | 5.274 nA | 14.73 nA | 73.6 % |

f0 has the least room. f0 at fast_cold keeps 4.9 % of the band and f0 at slow_hot 17.8 %, so
the window is 0.031 MHz off centre towards the fast side. The extracted biquad adds the C1
to C2 coupling and the wiring, and the plan re-centres f0 there, so this study leaves C1 and
C2 as they are.

## 7. Operating point

From the earlier start, with IB1 to IB4 and IN1 to IN3 alone, every one of bp's 35 runs
needed gmin stepping (33 of them true gmin stepping), and the bench took 7.8 s on 8 cores
(run Q2). From ngspice's 0 V the first Newton step puts up to 1.65 V across base-emitter and
base-collector junctions, and the HBTs' thermal nodes go NaN. The benches and the vce check
now also start every HBT terminal near its level. Bases start at VCM, emitters 0.68 V under
it (VBE at 1.6 uA, tt, 27 C) and collectors 0.5 V over their emitters. The node list comes
from the schematic through the vce check's netlist reader (taflay/benches.py). In run Q1
every run of every bench converged, and bp took 2.9 s. Only the runs at slow_hot, slow_cold
and fast_hot still needed gmin stepping, in each of the five benches.

Two probe runs of `signoff run signoff/biquad.toml` on uncommitted trees, not kept, showed
how fragile the start is. With the earlier start, the cascode_removed copy found no
operating point at slow_hot, so the fault was not caught. With emitters at 0.85 V, samples
18 and 30 found none. The VDTA study (its section 7) finds the cause and adds the HBTs'
thermal nodes and VCAS to the start, after which every run on the schematic converges
directly.

## 8. The fault gm4_tail_doubled

tests/faults/gm4_tail_doubled.patch moves gm4's tail from 1:4 to 1:8 in taflay/design.py.
VDTA2's second section becomes the cell ota_t8 in both views while the other sections keep
ota and ota2. A section's PMOS loads are ratio/2 units of its IB reference, so ota_t8's
loads carry IT/2 of the doubled tail. With two units, as before this study, the loads
starved the collectors. In a probe run of the sign-off on an uncommitted tree, not kept, the
filter then lost its operating point, and the fault was caught only by runs that gave no
value. On the patched schematic at tt the bp deck reads Q = 0.347 and f0 = 1.636 MHz (run
Q3; eq. (8) gives Q = 0.3528). signoff's faults check fails spec:q_butterworth at all five
corners, with Q from 0.3436 (fast_cold) to 0.3552 (slow_hot) (run Q4). cascode_removed stays
caught in the same check, at 2.25 to 2.37 V of VCE.

## 9. Open

- Every row holds here on the schematic. "The biquad's layout" judges each on the extracted
  biquad.
- f0 sits 0.031 MHz off centre towards the fast corners (section 6).
- The OTA section study's ota2 figures (its runs S1 to S6) were taken with two devices a side.
