# The biquad's five responses and its bias gains

## 1. Question

The filter is a triple-input single-output biquad: one output, and five functions chosen by
which inputs carry the signal. This study measures the three functions that the LP and BP
benches leave out, HP, BS and AP, on the extracted biquad at the five corners. It also
measures how much of a current on each bias input IB1 to IB4 reaches IOUT. The last part
gives the operating-point start that the benches now take from the netlist they run on.

## 2. Runs

Every figure names its run. Both runs used ngspice 45, Magic 8.3 and the ihp-sg13g2 models
on this machine.

| run | tree | command |
|---|---|---|
| R1 | commit f56e905 | `doc/studies/responses.sh` on 6 cores, under `taskset -c 2-7` |
| B13 | commit f56e905 | `.ci/run` on a clean clone under `taskset -c 0,1` ("CI budget") |

R1 runs the benches hp, bs, ap and bias_gain with `signoff sim` at the five corners, the op
bench from three starts (section 7), and the Bode deck of `doc/studies/responses.py` at tt.
The Bode deck drives the inputs of each function with 1 A in turn and writes I(IOUT) at 50
points a decade. In its tables the AP response equals the sum of the LP, BP and HP responses
within 1e-10, as superposition requires.

## 3. Benches

Each bench is a plain deck with the start of section 7, one thread and one deck a corner.
I(IOUT) is counted into the pin, as in every bench of the biquad.

| bench | inputs driven | sweep | prints |
|---|---|---|---|
| hp | IN1 | 20 points a decade, 10 kHz to 100 MHz | `gain_db` and `ratio`, the signed real part, at 20 MHz |
| bs | IN1 and IN2, one current each | 200 points a decade, f0/2 to 2 f0 of eq. (8) | `notch_db`, the least \|I(IOUT)\| in dB, and `notch_mhz` |
| ap | IN3, then IN1, IN2 and IN3 | 20 points a decade for f0, then 50 points a decade, 10 kHz to 10 MHz | `ripple_db`, the greatest \|20 log\|H\|\|, `ripple_mhz` and `phase_f0_deg` |
| bias_gain | IB1 to IB4 in turn | 20 points a decade, 10 kHz to 10 MHz | `ib1` to `ib4`, the peak \|I(IOUT)/I(IBn)\|, and `ib3_mhz` |

The ap deck reads f0 from the BP response of IN3 alone, as the bp bench does, and gives the
AP phase there, continuous from 10 kHz. The bs notch is the least point of its grid, which
lies within 0.6 % of any notch. The bench's bias sources are ideal current sources, so all
of each 1 A reaches its IB pin.

The own stretch row hp_gain_ratio holds hp's ratio to hp_gain's band, 0.8913 to 1.1220, so
that an inverted IN1 fails where its gain alone would pass. No row judges bias_gain, so
`signoff run` leaves it out, and `make bias-gain` runs it with `signoff sim` in every CI run.

## 4. The five responses at tt

The picture `doc/studies/responses.png` shows the five responses of the extracted biquad at
tt from run R1, magnitude and phase.

![Five responses](responses.png)

The table gives each response at the points the benches read, from run R1.

| response | at 10 kHz (dB) | at 20 MHz (dB) | greatest \|H\| | least \|H\| in the band |
|---|---|---|---|---|
| LP, IN2 | -0.022 | -40.8 | 0.998 at 0.29 MHz | |
| iBP, IN3 | -40.5 | -15.7 | 1.029 at 1.585 MHz | |
| HP, IN1 | -75.5 | +0.591 | 1.096 at 5.25 MHz | |
| BS, IN1 and IN2 | -0.023 | +0.518 | 1.065 at 14.5 MHz | -36.4 dB at 1.514 MHz |
| AP, all three | -0.045 | +1.085 | 1.144 at 5.50 MHz | |

The Bode deck's BS notch is shallower than the bs bench's because its grid is coarser.

## 5. Stretch rows at the five corners

hp_gain, bs_notch and ap_flatness are stretch rows: signoff prints them at every corner and
they gate nothing. The table gives each at every corner from run R1, with f0 as the ap deck
reads it from the BP response.

| corner | f0 (MHz) | hp gain_db | hp ratio | notch_db | notch_mhz | ripple_db | ripple_mhz | phase at f0 (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.5846 | 0.591 | 1.051 | -43.66 | 1.4994 | 1.172 | 5.50 | -188.8 |
| slow_hot | 1.4146 | 0.335 | 1.003 | -46.03 | 1.3518 | 1.068 | 4.57 | -188.6 |
| slow_cold | 1.4494 | 0.539 | 1.036 | -42.67 | 1.3675 | 1.159 | 5.01 | -188.8 |
| fast_cold | 1.7701 | 0.726 | 1.077 | -41.01 | 1.6631 | 1.247 | 6.61 | -188.8 |
| fast_hot | 1.7237 | 0.569 | 1.054 | -39.48 | 1.6441 | 1.176 | 6.03 | -188.5 |

The margins follow.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| hp_gain | -1 to +1 dB | +0.726 dB | fast_cold | 0.274 dB |
| hp_gain_ratio | 0.8913 to 1.1220 | 1.0775 | fast_cold | 0.0445 |
| bs_notch | at most -20 dB | -39.48 dB | fast_hot | 19.5 dB |
| ap_flatness | at most 1.0 dB | 1.247 dB | fast_cold | missed by 0.247 dB at all five corners |

**The notch lies under the poles.** HP and LP cancel where eq. (5)'s numerator is zero, at
f = sqrt(gm1 gm2 / (C1 C2)) / 2π. The sections' excess phase makes the notch finite but
hardly moves it. With the
node capacitances of the extracted biquad (N1 8.996 pF and IN2 4.817 pF, units and wiring,
run L5 of "The biquad's layout", section 5) and gm1 = gm2 = 62.1 uS this is 1.501 MHz, and
the bench reads 1.4994 MHz at tt. The poles stand 4.6 % (slow_hot) to 6.4 % (fast_cold) above
the notch, which the bp bench's f0 shows, and the AP phase at f0 is -188.5 to -188.8 deg
where an ideal all-pass gives -180.

**ap_flatness.** An ideal all-pass whose poles stand at each corner's f0 and Q and whose zeros
stand at its notch, with the same s-term, deviates by 0.95 to 1.29 dB. That is within 0.19 dB
of the bench at every corner, and its worst corner is the bench's, fast_cold. The model's
greatest deviation lies at 2.2 to 2.8 MHz and the bench's at 4.6 to 6.6 MHz, where the HP
response itself stands up to 0.8 dB high and the iBP response adds to it. At tt the bench's
point, 5.50 MHz, holds these shares.

| part | \|H\| | dB | phase (deg) |
|---|---|---|---|
| HP | 1.096 | +0.79 | 18.1 |
| iBP | 0.422 | -7.49 | 101.2 |
| LP | 0.086 | -21.3 | -168.3 |
| AP, their sum | 1.144 | +1.17 | |

The model reaches 1.0 dB with the poles 4.9 % above the notch, at Q from 0.698 to 0.730.
The poles stand 4.6 to 6.4 % above it, and the bench reads up to 0.19 dB over the model. The
row stays a `taflay:stretch:ap_flatness` row with its best figure, 1.068 dB at slow_hot.

## 6. Bias gains

The picture `doc/studies/bias_gain.png` shows \|I(IOUT)/I(IBn)\| against frequency for each
bias input at tt, from run R1.

![Bias gains](bias_gain.png)

The table gives the four peaks at each corner from run R1.

| corner | IB1 | IB2 | IB3 | IB3 at (MHz) | IB4 |
|---|---|---|---|---|---|
| tt | 1.059 | 2.033 | 4.121 | 1.585 | 1.127 |
| slow_hot | 1.041 | 2.046 | 4.094 | 1.413 | 1.165 |
| slow_cold | 1.041 | 2.045 | 4.090 | 1.413 | 1.128 |
| fast_cold | 1.076 | 2.003 | 4.118 | 1.778 | 1.102 |
| fast_hot | 1.058 | 2.019 | 4.111 | 1.778 | 1.141 |

A section's tail follows its IB at once, and its PMOS loads follow through VBP and VBPC,
whose bypass to VDD makes a pole. Above that pole half of an IB change reaches the section's
output node, and the resonator lifts it. At 10 kHz each gain is under 0.003. IB3 peaks at f0,
within the 20-point grid, and IB2 at 2.8 to 3.2 MHz. The greatest, 4.12, sets the ripple
that a bias source may carry: 0.75 nA on one IB gives 3.1 nA at IOUT, about a sixth of
psrr's 20 nA.

## 7. Operating-point start

The decks' start held every active HBT's thermal node at zero rise, with names taken from
the schematic. On the extracted biquad the HBTs are renumbered, and signoff renames each
dotted node below XDUT into the extraction's flat form, a node inside a kit device too. So
36 terms reached ngspice as nodes that do not exist, and it ignored them with a warning.
`make benches` now extracts the drawn biquad with `signoff extract` and builds the start
from that netlist. The start holds the bias inputs, the filter nodes, the HBT terminals and
the VCAS nets at their levels, and no node inside a kit device (tool row
taflay:tool:device_nodes). `make check-starts` reads every run's log and fails on such a
warning. The start from the extraction names nets that a schematic lacks, so the studies
that run the schematic write their decks with `python -m taflay.benches
build/netlist/biquad.spice --schematic`. signoff renames nothing there, and that start holds
the thermal nodes too.

The table gives one op at each corner from each start, from run R1. "Thermal" is the
extraction's start with the thermal nodes, which only ngspice run by itself can take.

| corner | schematic's start | extraction's start | thermal, ngspice alone |
|---|---|---|---|
| tt | true gmin, 2,217 iterations, 2.83 s, 36 absent | true gmin, 2,217, 2.89 s, 0 absent | dynamic gmin, 1,164, 2.02 s |
| slow_hot | true gmin, 1,906, 4.99 s, 36 absent | true gmin, 1,906, 3.45 s, 0 absent | true gmin, 1,879, 4.55 s |
| slow_cold | direct, 23, 0.13 s, 36 absent | direct, 23, 0.13 s, 0 absent | direct, 23, 0.15 s |
| fast_cold | direct, 21, 0.08 s, 36 absent | direct, 21, 0.08 s, 0 absent | direct, 21, 0.14 s |
| fast_hot | dynamic gmin, 1,243, 3.11 s, 36 absent | dynamic gmin, 1,243, 2.54 s, 0 absent | dynamic gmin, 1,243, 2.27 s |

The iterations do not change: the 36 ignored terms had held nothing. Every run reached the
same supply current, 57.24 uA at tt. The warm corners still need gmin stepping, because each
of the layout's 14 shorted npn13G2 dummies does alone at 24 C and over (the listed miss
start_extracted). A dummy's thermal node held at zero does not help: in a probe run, not
kept, the op at tt took 2,217 iterations with the 14 dummies' thermal nodes added to the
thermal start. The times are ngspice's own and vary with the load of the other runs.

## 8. Second computations

Each bench is held by a test to a second computation that catches a factor of 2 or a swapped
sense. The tests run the decks as signoff renders them, on tests/cases/ideal_biquad.sp, whose
responses are solved again by taflay/topology.py on the bench's own grid, and on
tests/cases/response_tanks.sp, whose dips and peaks have a closed form.

| bench | held to | cases in tests/test_response_benches.py |
|---|---|---|
| hp | eq. (4) at 20 MHz: gain within 0.002 dB, ratio within 0.001 | unity and +1; IN1 inverted reads -0.994 and fails hp_gain_ratio; ±1.01 dB just past hp_gain; ratios 0.8900 and 1.1230 just past hp_gain_ratio |
| bs | eq. (5) on the 200-point grid | under -40 dB at f0 within 1 %, C at 1.0, 1.1 and 0.9; IN1 inverted leaves no notch; -19.9 dB just past bs_notch; the deeper of two dips in both orders |
| ap | eq. (6), and node A of the tanks | under 0.1 dB and -180 deg at f0 within 0.3 deg of eq. (6); ±1.01 dB just past ap_flatness; a dip and a bump, each the greater in turn |
| bias_gain | four parallel tanks read through VCCSs | each peak within 2e-5, four unequal peaks; the higher of two peaks in both orders; an input that reaches nothing voids the run |

A netlist without the biquad and a garbled one fail every bench of the biquad, and an IOUT
that carries nothing fails each of the four.

## 9. Open

- ap_flatness is missed at all five corners (section 5).
- The warm corners' op needs gmin stepping (section 7, the listed miss start_extracted).
