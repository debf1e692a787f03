# The OTA section study (architecture 3.9, DR-1, DR-16)

## 1. Question

The transconductor of every gm of the filter is one npn13G2 pair whose outputs are its
collectors, through sg13_hv NMOS cascodes at VCAS, loaded by cascoded sg13_hv PMOS sources of
IT/2 (architecture 4.1). MOS mirrors carry bias only: the tail (IB x ratio), the PMOS reference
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
--schematic` with IDEALITY = 1 in taflay/design.py (the tree just before commit 9533527). Runs S1 to S4 are `docs/studies/ota.sh`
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
the kit's npn13G2 at 1.6 uA a device gives less than Ic/VT (architecture 3.1 expected about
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

Candidate **small** (taflay/sizing.py, CHOSEN). Both meet every row with wide margins; small has
a quarter of the gate area and 0.07 ns less delay, and its spreads (gm 1.7 %, ratio 0.9 %)
leave lp_gain_mc, f0_nominal_mc and q_butterworth_mc their margins: f0 goes as
sqrt(gm1 gm2) (eq. (8)), about 1.2 % sigma against ±15 %, and Q as (G2/gm4) sqrt(gm1/gm2),
about 2 % against ±10 %. The figures are on the schematic; the extracted ones stand in
signoff's report of each CI run.

## 8. Open

- The biquad-level consequences (f0, Q, LP gain over mismatch) are the bp and lp benches' work
  (pending rows of biquad:spec:*).
- The VCE of each HBT is the vce check's (issue 3). An uncommitted first version of the ota
  bench printed the pair's VCE at the corners of S1: 0.48 V (slow_hot) to 0.67 V (fast_cold),
  inside 0.3 to 1.0 V; the vce check will judge it on the biquad.
