# The OTA section study

## 1. Question

The transconductor of every gm of the filter is one npn13G2 pair whose outputs are its
collectors, through sg13_hv NMOS cascodes at VCAS, loaded by cascoded sg13_hv PMOS sources of
IT/2 (section 4.1 of the plan, "taflay, architecture of the current-mode TISO VDTA biquad on
SG13G2"). MOS mirrors carry bias only: the tail (IB x ratio), the PMOS reference
branch and its load copies. This study sizes those bias devices: it compares two sizings at
the five corners and over 30 fixed-seed mismatch samples at each, for the section's gm, its
excess delay, the DC offset current at OP, and the ON2/ON1 ratio of `ota2` (the filter's LP
gain at DC, 4.2). Rows of `signoff/biquad.toml` that judge the result: `ota_gm` (62.1 uS within
5 %), `ota_delay` (at most 1.1 ns), `ota_ratio` and `ota_ratio_mc` (0.9441 to 1.0593, the
locked lp_gain's ±0.5 dB).

## 2. Benches and runs

`benches/templates/ota.sp.j2` drives IB by the IB1 law of 3.3, IB = VT gm1 x 4 / ratio /
IDEALITY, PTAT through `temper`; INN and both outputs sit at VCM = 1.65 V, VCAS = 2.6 V (an
ideal source of the bench; the VDTA's replica feeds it later). It prints

    gm_us     = Re I(VOP) / vINP at 10 kHz, in uS, signed: I(VOP) is the current the section
                injects into its node, so a positive value means OP = +gm (vINP - vINN)   (1)
    delay_ns  = -arg I(VOP) at 4 MHz / (2 pi 4 MHz), in ns                              (2)
    offset_na = I(VOP) at the operating point, in nA

`benches/templates/ota2.sp.j2` prints `ratio` = Re I(VON2) / I(VON1) at 10 kHz, signed (3).
tests/test_benches.py checks (1) to (3) on behavioural cells with known answers (gm 62.1 uS,
a 0.5 ns pole, a flipped output, ratios 0.9 and 1.1 and -1); tests/test_gm_probes.py checks (1)
against the four devices' gm probes, g1 g2 / (g1 + g2) (DR-4).

Every figure below names its run. Run S0 is `signoff sim signoff/biquad.toml ota --corner tt
--schematic` with IDEALITY = 1 in taflay/design.py (the tree just before commit 9533527). Runs S1 to S4 are `doc/studies/ota.sh`
(commit dd41251 with this script, ngspice 45, the kit's ihp-sg13g2 0.3.0 models, schematic,
2026-12-24): S1 candidate small at the corners, S2 small with 30 mismatch samples (seeds 1 to
30, tt; for ota2 also at each corner, as signoff runs the mismatch row there), S3 and S4 the
same for candidate large.

## 3. Candidates

Sizes in um (taflay/sizing.py); gate area is one `ota` section's, all bias devices.

| candidate | NMOS mirror unit | PMOS load unit | PMOS cascode unit | NMOS collector cascode | gate area (um^2) |
|---|---|---|---|---|---|
| small | 4 x 4 | 2 x 4 | 2 x 1 | 2 x 0.5 | 148 |
| large | 8 x 8 | 4 x 8 | 4 x 2 | 4 x 0.5 | 588 |

The NMOS mirror has the IB diode (1 unit), the tail (ratio units, 4) and the PMOS reference sink
(1 unit); the PMOS side has the stacked-diode reference (1 unit) and two load sources of 2
units each (three in `ota2`).

## 4. Ideality

With IDEALITY = 1 the section reads gm = 60.729 uS at tt (run S0), 2.21 % under gm1 = 62.1 uS:
the kit's npn13G2 at 1.6 uA a device gives less than Ic/VT (the plan's section 3.1 expected about
2.5 %). design.py takes IDEALITY = 60.729 / 62.1 = 0.97792 and raises each tail by its inverse;
this is the only simulated number in design.py.

## 5. Corners (no mismatch)

| figure | candidate | tt | slow_hot | slow_cold | fast_cold | fast_hot | run |
|---|---|---|---|---|---|---|---|
| ota.gm_us (uS) | small | 62.089 | 61.321 | 62.139 | 62.532 | 61.729 | S1 |
| ota.gm_us (uS) | large | 61.936 | 61.179 | 62.063 | 62.338 | 61.488 | S3 |
| ota.delay_ns (ns) | small | 0.219 | 0.257 | 0.239 | 0.168 | 0.182 | S1 |
| ota.delay_ns (ns) | large | 0.291 | 0.328 | 0.326 | 0.233 | 0.235 | S3 |
| ota.offset_na (nA) | small | -6.5 | -24.3 | -13.9 | 8.3 | -4.1 | S1 |
| ota.offset_na (nA) | large | -2.8 | -8.2 | -6.0 | 3.4 | -1.9 | S3 |
| ota2.ratio | small | 0.99997 | 0.99998 | 0.99998 | 0.99993 | 0.99992 | S1 |
| ota2.ratio | large | 0.99996 | 0.99997 | 0.99998 | 0.99992 | 0.99990 | S3 |

gm stays within 1.3 % of 62.1 uS at every corner for both (the row allows 5 %): IB1's PTAT law
holds gm against temperature, and the HBT corners move the ideality by under 1 %. The delay is
a quarter of the 1.1 ns row; the larger collector cascode of candidate large adds 0.07 ns.

## 6. Mismatch, 30 samples

| figure | candidate | corner | least | greatest | sigma | mean | run |
|---|---|---|---|---|---|---|---|
| ota.gm_us (uS) | small | tt | 59.618 | 63.881 | 1.08 | 62.161 | S2 |
| ota.gm_us (uS) | large | tt | 60.465 | 62.810 | 0.573 | 61.874 | S4 |
| ota.delay_ns (ns) | small | tt | 0.208 | 0.233 | 0.0054 | | S2 |
| ota.delay_ns (ns) | large | tt | 0.280 | 0.305 | 0.0055 | | S4 |
| ota.offset_na (nA) | small | tt | -512.8 | 168.2 | 179 | | S2 |
| ota.offset_na (nA) | large | tt | -481.8 | 178.1 | 171 | | S4 |
| ota2.ratio | small | tt | 0.97838 | 1.0151 | 0.00888 | 0.9974 | S2 |
| ota2.ratio | small | slow_hot | 0.98069 | 1.0147 | 0.0077 | | S2 |
| ota2.ratio | small | fast_cold | 0.97695 | 1.0168 | 0.00965 | | S2 |
| ota2.ratio | large | tt | 0.98619 | 1.0159 | 0.00606 | 0.9990 | S4 |
| ota2.ratio | large | slow_hot | 0.98734 | 1.0163 | 0.00565 | | S4 |

The gm spread is the tail mirror's: 1.7 % sigma with 4 x 4 um units (the diode against a tail
of four units; 2.4 % a unit in 3.9's probe), 0.9 % with 8 x 8 um. The ratio spread is that of
two tails of four units each against each other: 0.89 % (small) and 0.61 % (large); the worst
of 30 samples, 0.97695, is -0.20 dB against lp_gain's ±0.5 dB. The offset is the pairs': the
kit models 10 % sigma of emitter area a device (agauss on `area` in its mismatch library), so
a side of two devices splits IT/2 with about 7 % sigma, about 200 nA; the bias sizing does not
move it. It is a DC current into the filter's nodes, about 2.6 mV on R1 at 200 nA, not a row.

One sample (seed 17, candidate small) first failed the operating point from ngspice's own start
("timestep too small"); a `.nodeset v(ib)=0.8` in both benches lets it and every other sample
converge to the same circuit (the sample without the nodeset but with `itl1=1000` gave the same
gm, 61.42 uS, as with it).

## 7. Choice

Candidate **small** was chosen here, and taflay/sizing.py names the candidate that the cells
use now. Both meet every row with wide margins; small has
a quarter of the gate area and 0.07 ns less delay, and its spreads (gm 1.7 %, ratio 0.9 %)
leave lp_gain_mc, f0_nominal_mc and q_butterworth_mc their margins: f0 goes as
sqrt(gm1 gm2) (eq. (8)), about 1.2 % sigma against ±15 %, and Q as (G2/gm4) sqrt(gm1/gm2),
about 2 % against ±10 %. Sections 5 and 6 are on the schematic; section 8 repeats the runs on
the drawn and extracted cells.

## 8. The extracted cells

The cells ota (53.08 x 40.56 um, 2153 um^2) and ota2 (65.32 x 64.95 um, 4243 um^2) are drawn
by taflay/layout/blocks/ota.py from the primitives with the chosen sizing, clean in DRC and
LVS in `signoff run signoff/biquad.toml`, and extracted with wiring capacitance (parasitics
"c"). Run S5 is `doc/studies/ota_layout.sh` at the five corners and S6 the same script with
30 mismatch samples at tt (the tree of the commit that adds this section, 2026-12-24, 8 cores,
42 s); signoff's own run of the rows in CI gives the same corner values.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| ota.gm_us (uS) | 62.089 | 61.321 | 62.139 | 62.532 | 61.729 | S5 |
| ota.delay_ns (ns) | 0.717 | 0.794 | 0.758 | 0.590 | 0.625 | S5 |
| ota.offset_na (nA) | -6.5 | -24.3 | -13.9 | 8.3 | -4.1 | S5 |
| ota2.ratio | 0.99997 | 0.99998 | 0.99998 | 0.99993 | 0.99992 | S5 |
| ota2.ratio, least of 30 samples | 0.96803 | 0.96915 | 0.96771 | 0.96729 | 0.96878 | S6 |
| ota2.ratio, greatest of 30 samples | 1.0203 | 1.0177 | 1.0213 | 1.0221 | 1.0182 | S6 |
| ota2.ratio, sigma of 30 samples | 0.0121 | 0.0107 | 0.0126 | 0.0130 | 0.0110 | S6 |

| figure, 30 samples at tt | least | greatest | sigma | mean | run |
|---|---|---|---|---|---|
| ota.gm_us (uS) | 59.904 | 64.443 | 1.09 | 62.214 | S6 |
| ota.delay_ns (ns) | 0.698 | 0.737 | 0.0099 | 0.717 | S6 |
| ota.offset_na (nA) | -391.4 | 246.2 | 158 | -63.0 | S6 |
| ota2.ratio | 0.96803 | 1.0203 | 0.0121 | 1.0020 | S6 |

Least, greatest and sigma are signoff's summary line; the mean is the script's average of
the samples' run logs. The script's own sigma (over n, not n - 1) reads 1.08, 0.0098, 155 and
0.0119, a factor sqrt(29/30) under signoff's, as it should: a second computation of the same
samples.

gm and the offset at the corners are the schematic's to the last digit: the wiring adds
capacitance, not resistance (parasitics "c"), and the figures are read at 10 kHz. The delay
grows by 0.37 to 0.54 ns to 0.59..0.79 ns, still under the 1.1 ns row (28 % left at
slow_hot). The extracted netlist of that run puts 30 fF of wiring on the tail node E1 (the
tail's track, the pair's emitter strap and the line between them) and 13 fF on each collector
node, which the collector cascode's 1/gm turns into lag; a single-ended drive moves E1 by
half the input. A biquad layout that shortens these wires (the tail under the pair, one
strap) buys the delay back; the bp bench will show what the delay costs in f0 and Q (DR-1).
The ratio's spread over samples is wider than on the schematic (sigma 1.2 % against 0.89 %).
The extracted netlist holds other instances (four drawn tail units, each its own device,
where the schematic has one m = 4 instance), so its samples are other draws; 30 samples
estimate a sigma to about ±13 %, so the difference is larger than that, and its cause is not
established by these runs. The least of 150 samples is 0.96729 (-0.29 dB), inside
lp_gain's ±0.5 dB; the own row ota_ratio_mc judges the extracted cell in every CI run.

## 9. Open

- ota2 now has four npn13G2 a side in each pair, against two in runs S1 to S6. Two a side
  missed lp_gain_mc on the biquad schematic, as "The biquad on its schematic" (section 5.1)
  shows; this study's ota2 figures are not re-run.
- The biquad-level consequences (f0, Q, LP gain over mismatch) are the bp and lp benches' work
  (pending rows of biquad:spec:*).
- The VCE of each HBT is the vce check's. An uncommitted first version of the ota bench
  printed the pair's VCE at the corners of S1, from 0.48 V (slow_hot) to 0.67 V (fast_cold),
  inside 0.3 to 1.0 V. The vce check will judge it on the biquad.
- Area. The drawn ota takes 2,153 um^2 and ota2 4,243 um^2 (section 8). Two VDTAs built from
  them (vdta1 two ota sections, vdta2 an ota2 and an ota) come to about 10,700 um^2 against
  the plan's 7,000 (its section 6); with the plan's other parts (cap array 15,500, R1 and R2
  1,000, routing and rings 4,000) that is 31,200 um^2, over the 30,000 um^2 of the stretch row
  `area`. The tail mirror in one row (61 um wide in ota2, wider than its pairs) and the band
  gaps are where to fold it. The study "The biquad's layout" decides which.
