# The biquad's noise, distortion and input range

## 1. Question

The specification asks, as stretch rows, for output noise under 5 nA rms over 10 kHz to
10 MHz and THD under 1 % at 2 uA peak into IN2 at 100 kHz. This study measures both on the
extracted biquad at the five corners, splits the noise by kind of device, holds the noise to
a hand sum, and gives the input peak that keeps THD at 1 % with the dynamic range that it
leaves over the noise. Section 7 states what would meet either row and what it would cost.

## 2. Runs

Every figure names its run. Both runs used ngspice 45, Magic 8.3 and the ihp-sg13g2 models
on this machine.

| run | tree | command |
|---|---|---|
| N1 | commit 4a1de48 | `doc/studies/noise_thd.sh`, its `signoff sim` of noise and thd and `taflay.checks.noise_sum` at each corner |
| N2 | commit 4a1de48 | the same script's `thd_range.py` and `thd_remedies.py` |

N1 runs the two benches at the five corners on the extracted biquad, as `signoff run` does.
N2 runs the thd deck at 15 input peaks from 0.1 to 2 uA at the five corners, and the same
deck on doc/studies/tanh_biquad.sp, the node table with each section an ideal tanh pair, at
27 C and 0 C. `signoff run` reads the same figures as N1 in every CI run.

## 3. Benches

Each bench is a plain deck with the benches' operating-point start, one thread and one deck
a corner. I(IOUT) is counted into the pin.

| bench | set-up | prints |
|---|---|---|
| noise | `.noise` on the voltage of HSENSE, a CCVS of 1 V/A that senses I(IOUT), 20 points a decade over 10 kHz to 10 MHz; the inputs open; IB3 and IB4 from the quiet bias source | `out_na`, the rms over the band; `in_na`, the same over the LP gain at 10 kHz; every source's rms in sources.txt beside the log |
| thd | 2 uA peak at 100 kHz into IN2 from 0 s, 10 periods at a step of at most 25 ns, from the op; then `alterparam` k = 0.40, `reset` and the same again | `thd_pct` and `thd_k040_pct`, harmonics 2 to 9 over the fundamental, from Fourier integrals over the last period; `in2_mv` and `in2_k040_mv`, N2's greatest swing from VCM there |

The bench's bias source copies the current of an rppd into IB3 and IB4, and that rppd alone
gave 9.90 nA of 12.73 nA at tt. The noise bench's quiet source passes each copy through a
low-pass of 1 Hz made of controlled sources and a capacitor, which are noiseless, so that
its DC is the same and the rppd's noise falls by 1e4 at 10 kHz. The thd deck also runs
ngspice's `fourier` command, whose THD line in the log agrees with `thd_pct` within 0.05 %
at tt.

## 4. Noise at the five corners

The table gives the noise at every corner from run N1, with the shortfall against the row.

| corner | out_na (nA) | in_na (nA) | over 5 nA |
|---|---|---|---|
| tt | 7.973 | 7.994 | 59 % |
| slow_hot | 8.279 | 8.329 | 66 % |
| slow_cold | 7.274 | 7.302 | 45 % |
| fast_cold | 7.961 | 7.970 | 59 % |
| fast_hot | 9.072 | 9.090 | 81 % |

`make check-noise` sorts ngspice's per-source entries by the kind of device that each
belongs to. The compiled (OSDI) models of the kit print a device total that is wrong (the
bench's rppd reads 87.7 nA against 9.90 nA from its parts), so only the per-source entries
are summed, and their squares add up to out_na's within 0.01 %. The picture
`doc/studies/noise_shares.png` stacks the power of each kind at every corner from run N1,
with the hand sum of section 5 as a black bar.

![Noise power by kind](noise_shares.png)

The shares hardly move over the corners. The table gives them at tt from run N1.

| kind | rms (nA) | share of the power |
|---|---|---|
| HBTs, collector and base | 4.049 | 25.8 % |
| R1 and R2 | 3.847 | 23.3 % |
| NMOS bias mirrors (IB diodes and reference sinks) | 4.331 | 29.5 % |
| PMOS loads and their reference branches | 2.806 | 12.4 % |
| NMOS tails | 2.382 | 8.9 % |
| cascodes, VCAS replicas, capacitors, the bench | 0.29 | 0.1 % |

The MOS devices give 51 % of the power. The largest share is the bias mirrors'. Each IB
pin sees an ideal current source, so the diode's own noise sets VGS, and the 1:4 mirror
copies it into the tail four times over.

## 5. The hand sum

taflay/noise.py sums each source's spectral density times its transfer to I(IOUT) from the
node table of taflay/topology.py, over the same band. The sources are the collector shot
noise 2 q IC of every active HBT and the thermal noise 4 k T G1 and 4 k T G2 at IN1 and IN3.
IC is half of each section's tail at the run's temperature, and G1 and G2 are the design's.

A tail holds the sum of its pair's collector currents, so one side's shot noise reaches its
own collector and the other side's as halves of opposite sign. A pair then gives
q IC |T1 - T2|^2, where T1 and T2 are the transfers from its two collector nodes and a side
on VDD counts zero. Placing each side's whole 2 q IC at its own node instead gives 5.47 nA for
the HBTs at tt, 35 % over the bench.

The table compares the sum with the bench's own HBT and resistor entries from run N1.

| corner | hand HBT (nA) | bench HBT (nA) | hand R1, R2 (nA) | bench R1, R2 (nA) | hand over bench, both |
|---|---|---|---|---|---|
| tt | 3.867 | 4.049 | 3.529 | 3.847 | 0.937 |
| slow_hot | 4.224 | 4.237 | 3.854 | 3.956 | 0.987 |
| slow_cold | 3.689 | 3.730 | 3.366 | 3.512 | 0.975 |
| fast_cold | 3.689 | 4.045 | 3.366 | 3.881 | 0.891 |
| fast_hot | 4.224 | 4.593 | 3.854 | 4.385 | 0.901 |

`make check-noise` holds the tt line within 25 % in every CI run. At the other corners the
hand sum keeps the design's R1 and R2 and the PTAT tails, while the bench's R and its IB3
and IB4 follow the sheet, so the fast corners read up to 11 % over it. The HBTs' base shot
noise and base resistance give 2 % of their power, and the hand sum leaves them out.

## 6. Distortion and input range

The table gives THD at 2 uA and N2's swing at every corner from run N1, against the tanh-pair
estimate from run N2.

| corner | thd_pct | in2_mv | thd_k040_pct | in2_k040_mv | tanh estimate, k = 1 |
|---|---|---|---|---|---|
| tt | 3.302 | 82.6 | 138.9 | 643 | 2.97 % at 27 C |
| slow_hot | 1.456 | 71.4 | 91.9 | 564 | |
| slow_cold | 6.565 | 86.9 | 62.7 | 669 | 5.37 % at 0 C |
| fast_cold | 6.557 | 102.1 | 392.4 | 682 | 5.37 % at 0 C |
| fast_hot | 1.590 | 76.9 | 337.6 | 562 | |

The gm1 and gm4 sections carry gm4/G2 = 1.87 times the input, 3.74 uA peak at 2 uA, against
a collector range of half the tail, 3.28 and 3.87 uA at 27 C. The tails are PTAT, so the cold
corners lose range and THD doubles there. N2 swings 60.35 mV in the ideal biquad and 71 to
102 mV here, the pairs' compression. At k = 0.40 the gm1 and gm2 tails are 0.40 times as
large, N2 swings half a volt and more, and the loop loses hold: the output folds back at the
input's peaks and its harmonics outweigh the fundamental. The tanh estimate only clips there,
at 37 %.

The picture `doc/studies/thd_range.png` gives THD against the input peak at every corner
from run N2, k = 1 solid and k = 0.40 dashed, the tanh estimate in grey.

![THD against input peak](thd_range.png)

At 0.1 uA and k = 1 the extracted biquad reads about 0.01 % at four corners and 0.005 % at
fast_cold, against 0.003 % for the tanh model, and its THD rises more slowly with the input
than the model's. Some second mechanism, weaker than the pairs' compression, sets this floor.
This study has not traced it.

The table gives the input peak at which THD reaches 1 %, interpolated log against log between
grid points, and the dynamic range that it leaves over in_na at k = 1, from runs N1 and N2.

| corner | peak at 1 %, k = 1 (uA) | peak at 1 %, k = 0.40 (uA) | dynamic range, k = 1 (dB) |
|---|---|---|---|
| tt | 1.518 | 0.254 | 42.6 |
| slow_hot | 1.812 | 0.236 | 43.7 |
| slow_cold | 1.398 | 0.203 | 42.6 |
| fast_cold | 1.319 | 0.272 | 41.4 |
| fast_hot | 1.741 | 0.310 | 42.6 |
| tanh, 27 C | 1.561 | 0.289 | |
| tanh, 0 C | 1.422 | 0.263 | |

The dynamic range is 20 log10 of the 1 % peak over √2 in_na. At k = 0.40 the range is 0.13
to 0.21 times k = 1's, less than the 0.40 that the gm1 and gm2 tails alone would give: gm2
must deliver the output's 2 uA into IN1 against half its tail, 1.31 uA there, besides gm1's
1.87 times the input. The noise bench runs at k = 1 only, so no dynamic range is given at
k = 0.40. Both rows together ask for 2 uA at 1 % over 5 nA, 49.0 dB, and the biquad gives
41.4 to 43.7.

## 7. What would meet either row

Nothing here is built. Each figure is a calculation, and the THD figures come from the tanh
model of run N2.

**Noise by impedance level.** Scaling every gm, tail, G and C by α keeps f0, Q and the
responses. Every noise power then scales with α: shot noise with IC, 4 k T G with G, and the
MOS devices' with their gm at a fixed current density. The row at fast_hot asks for
α = (5 / 9.072)^2 = 0.30. That halves the biquad's supply to 22 uA at fast_hot, and shrinks
C1 and C2 to 2.5 and 1.4 pF. It scales the 1 % input range by α too, to 0.40 uA at
fast_cold, so THD at 2 uA grows far past the row. The dynamic range falls with √α, by 5.2 dB.

**Noise without the MOS share.** With no MOS noise at all the HBTs and R1 and R2 still give
5.59 nA at tt and 6.35 nA at fast_hot from run N1, over the row. A 1:1 bias mirror in place
of 1:4 would cut the bias mirrors' share about fourfold, since the mirrored noise power goes
with the ratio at a fixed tail. It would draw three more quarters of every tail from the
bias inputs, 33 uA more at fast_hot, 106 uA against the supply row's 80.

**THD with linearised gm1 and gm4.** The table gives THD at 2 uA of the tanh model with the
gm1 and gm4 sections linearised at the same gm, from run N2. A widened pair of N times the
tail, its voltage scale N VT, stands for emitter degeneration; the multi-tanh doublet is two
pairs of 0.75 times the tail offset by ±1.317 VT, which nulls the cubic term.

| gm1 and gm4 sections | their tails | THD at 0 C | at 27 C | at 85 C | supply at fast_hot |
|---|---|---|---|---|---|
| plain pairs | 1.0 | 5.37 % | 2.97 % | 1.29 % | 72.6 uA, run N1's op |
| widened, N = 1.5 | 1.5 | 1.49 % | 0.93 % | 0.50 % | 85.4 uA |
| widened, N = 2 | 2.0 | 0.91 % | 0.58 % | 0.32 % | 98.2 uA |
| widened, N = 2.5 | 2.5 | 0.72 % | 0.46 % | 0.26 % | 111 uA |
| doublet | 1.5 | 1.33 % | 0.78 % | 0.37 % | 85.4 uA |

The supply column adds 1.5 times the added tail at 85 C, each tail's IB and PMOS reference
branch with it, to the op bench's 72.6 uA at fast_hot: gm1's and gm4's tails are 7.84 and
9.24 uA there. The cold corners need N = 2, which costs 25.6 uA against 7.4 uA of room
under the supply row. The plain gm2 and gm3 sections leave about 0.4 % at 27 C even at
N = 3, and at k = 0.40 no change to gm1 and gm4 helps, since gm2's range limits there.

**Both rows.** A design that meets both needs 49.0 dB at every corner, 7.7 dB more than
fast_cold's 41.4. Raising every current by a factor gains dynamic range as its square root,
so this costs about 5.8 times the supply. Linearising every section at a fixed gm gains it in
proportion to the tails at best, 2.4 times them, about 175 uA at fast_hot. Either way the
supply row binds first, and both stretch rows stay `taflay:stretch:` rows with their best
figures.

## 8. Second computations

Each bench is held by a test to a second computation that catches a factor of 2 or a swapped
sense.

| figure | held to | tests |
|---|---|---|
| noise out_na | the hand sum on tests/cases/ideal_biquad.sp with each pair's shot noise as resistors of 2 VT / IC: 5.2331 nA read against 5.2349, and 3.5272 against 3.5286 for R1 and R2 alone | tests/test_noise.py, with 4.95 and 5.05 nA just past the row and in_na over the LP gain |
| noise by kind | a small run folder with each kind and wrong device totals | tests/test_noise_sum.py, with the tolerance just past at 0.74, 0.76, 1.24 and 1.26 |
| thd_pct, thd_k040_pct | a cubic term in the ideal biquad's output copy, HD3 in closed form: within 0.08 %; ngspice's fourier within 1 %; a pure sine under 0.0015 % | tests/test_thd_bench.py, with 0.99 and 1.01 % just past the row and a window off whole periods reading over 0.01 % |
| in2_mv | the node table's N2 level at 100 kHz, at both k, and with a DC offset up and down | tests/test_thd_bench.py::test_n2_swing_reads_the_nodal_solve and ::test_n2_swing_takes_the_greater_side_in_both_orders |
| the quiet source | the plain source: the same DC within 1e-9, and under 1e-4 of its IB3 noise | tests/test_bias_source.py |

## 9. Open

- noise is missed at all five corners, 7.274 nA at best (slow_cold), and stays the row
  taflay:stretch:noise.
- thd is missed at all five corners, 1.456 % at best (slow_hot), and stays the row
  taflay:stretch:thd.
- The fast corners' hand sum departs up to 11 % from the bench, since it keeps the design's
  R1 and R2.
- The extracted biquad's distortion floor at small inputs (section 6) is not traced.
