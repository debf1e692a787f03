# The VDTAs vdta1 and vdta2

## 1. Cells

Each VDTA is two OTA sections and a VCAS replica that both sections share. Section 1 drives
the Z outputs from P - N, section 2 drives the X outputs from Z+ against VCM. The pins are
these.

| cell | section 1 | section 2 | pins |
|---|---|---|---|
| vdta1 | ota (gm1, IBA = IB1) | ota (gm2, IBB = IB2) | P N ZP ZN XP XN IBA IBB VCM VDD VSS |
| vdta2 | ota2 (gm3, IBA = IB3) | ota (gm4, IBB = IB4) | P N ZP ZN1 ZN2 XP XN IBA IBB VCM VDD VSS |

A section's cell is named by its tail ratio (taflay/netlist/render.py), so gm4 with a 1:8
tail becomes ota_t8 in both views while gm1 keeps ota.

## 2. VCAS replica

The collector cascodes' gate VCAS must track VCM - VBE, the pairs' emitter level, so that
every collector sits VCE0 over its emitter whatever the corner. The replica makes that
level with a pair at VCM and lifts it by the VGS of a long, narrow NMOS diode.

| device | size (um) | nets (D G S) | current |
|---|---|---|---|
| XMRB | sg13_hv_nmos 2 x 4 | PR IBA VSS | IB/2 |
| XMRP, XMRQ | sg13_hv_pmos 2 x 4, a 1:1 mirror | PR PR VDD, VCAS PR VDD | IB/2 each |
| XMRD | sg13_hv_nmos 0.5 x 8, the shift diode | VCAS VCAS ER | IB/2 |
| XMRC | sg13_hv_nmos 2 x 0.5, the cascode's copy | VDD VCAS CR | IB/2 |
| XQRA..XQRD | npn13G2, bases on VCM | collectors CR, emitters ER | IB/8 each |
| XMRE1, XMRE2 | sg13_hv_nmos 2 x 4 | ER IBA VSS | IB/2 each |

A section's VCE is then VGS of the shift diode at IB/2 less VGS of a collector cascode at
IT/2, plus a small VBE difference. The shift diode runs in strong inversion and the
cascodes near weak inversion, so the difference stays near 0.5 V: under VBE less a
cascode's saturation voltage, where the cascode still holds its drain, and over the 0.3 V
row. The replica draws 1.5 IB from VDD, 2.5 uA for vdta1 at tt.

## 3. Results

Run V1 is `doc/studies/vdta.sh` on the commit that adds this note (ngspice 45, the kit's
ihp-sg13g2 0.3.0 models), the vce check on the biquad schematic at the five corners. It
checked 28 npn13G2 at each corner and found no dummy. The greatest VCE is always in VDTA2's
replica pair (x2.xqra) and the least always in VDTA1's section 2 (x1.x2.xq1a).

| corner | VCE max (V) | VCE min (V) |
|---|---|---|
| tt | 0.5643 | 0.4773 |
| slow_hot | 0.6179 | 0.5220 |
| slow_cold | 0.5114 | 0.4478 |
| fast_cold | 0.5541 | 0.4546 |
| fast_hot | 0.6644 | 0.5170 |

A probe deck with a netlist flattener of its own, written while the replica was sized
and not kept, printed the same greatest and least VCE at each corner to the millivolt.
The rows ask 0.3 V to 1.0 V. The margin to the lower limit is 0.148 V at slow_cold, and to
the upper one 0.336 V at fast_hot.

The layouts stack section 1, the replica band and section 2, with a channel of Metal5 buses
between each two, all ports at the left edge. The sign-off run of commit 008fe03 (`make
signoff`, 8 cores), with the bypass of section 4 and the channels of section 5, found both
clean in the kit's DRC deck and matched by LVS device for device: vdta1 61 devices and 11
ports, 8,423 um^2 (53.08 x 158.68 um); vdta2 80 devices and 12 ports, 14,719 um^2
(79.88 x 184.27 um).

The planted fault cascode_removed takes the ON output's cascode out of the ota cell. In the
sign-off run of the commit that added this note, signoff's faults check read VCE from 2.25
to 2.37 V, the worst at slow_cold, on the collectors whose output the biquad ties to VDD.

## 4. Bias bypass

A section's PMOS loads hold IT/2 against VDD only while their gates VBP and VBPC follow
VDD. Both nets are diode nodes of a reference branch of IT/4, tens of kOhm, so any stray
capacitance to another net divides the supply ripple, and every load copies the error into
its output. Each section therefore holds both nets to VDD with sg13_hv_pmos gates whose
source, drain and well are on VDD (primitive moscap). Its band sits above the load, with
its VDD rail next to the load's, and the section's Metal4 lines VBP and VBPC run on to it.

The bypass of one section is the grid cell moscap_bias. Its values follow.

| item | value |
|---|---|
| units | 3 of 10 x 6 um on each of VBP and VBPC |
| capacitance at tt | about 0.77 pF on each net, 4.3 fF/um^2 of gate |
| cell | 43.42 x 11.82 um, 513 um^2 |
| supply current | none |

tests/test_moscap.py simulates the cell at the tt levels of VBP and VBPC (2.15 and 0.85 V)
and holds each net within 10 % of the gate-area figure. The biquad schematic's supply
current over the corners in the sign-off run of commit 008fe03 is that of run Q1 of the
biquad study, which had no bypass. With the bypass bands and the channels of section 5,
vdta1 grows by 21 % and vdta2 by 18 %.

The size comes from probe runs, not kept, on run V2's stand-in (section 6) with ideal
capacitors from each net to VDD, at tt and fast_cold. PSRR was 9.2 to 9.9 nA at 0.5 pF,
7.9 to 8.4 nA at 0.75 pF and 7.7 to 8.2 nA at 1 pF, and 12 to 18 nA with either net alone
held. Past 0.75 pF the other couplings of section 5 set the figure.

## 5. Channels and tracks

With the bypass, VBP and VBPC carry the supply's ripple as VDD does, so they count in the
coupling budget as VDD. Three layout rules keep both off the filter nodes.

- The outputs that the biquad ties to VDD (vdta1's ZN and XP, vdta2's XN) take the top
  buses of their channel, and VCM's bus runs directly under them, from the left edge as far
  as they reach. No filter node's bus then lies beside a bus on VDD. The VDTA reads which
  outputs are tied from the biquad's schematic, and tests/test_vdta.py checks every tied
  bus's neighbours in both channels of both VDTAs.
- The tail and load mirrors of a section lay their Metal3 tracks at a pitch of 1.2 um,
  not 0.6 um, so the gap between two tracks grows from 0.3 to 0.9 um: between the load's
  VBPC track and the OP track, between the outputs, and between the tail's VBPC track and
  the emitters'.
- VBPC's Metal4 line runs on IB's side of the section, beside no emitter line.

With the bypass and the first rule alone, the script of section 6 gave 7.09 to 8.53 nA
over the corners on commit f9f0c3a (its output is not kept). A probe on that stand-in, not
kept, that removed only the capacitances from VBP and VBPC to the filter nodes gave
5.31 nA at tt against 7.64 nA. The other two rules then gave the figures of run V3.

## 6. After extraction

`doc/studies/vdta_extracted.sh` extracts vdta1 and vdta2 with `signoff extract`, and
`taflay.standin` puts both netlists under the biquad schematic's own top, with its R1, R2, C1
and C2. The script then runs the lp, bp, tune and psrr benches with `signoff sim` on that
stand-in and on the schematic, at the five corners and 30 samples at tt. Run V2 is that
script on commit f9f0c3a with taflay/layout, taflay/netlist and taflay/sizing.py of commit
0ba2782 checked out over it, the VDTAs without the bypass and the rules of section 5. Run
V3 is the script as this note's commit holds it, on the design of commit 008fe03. Both used
ngspice 45 and the kit's ihp-sg13g2 models.

The wiring capacitance of each net follows, from `taflay.checks.coupling` on the stand-in.
The biquad names the nets: x1.x2_vbp is VBP of vdta1's section 2. Each VDTA's own total
equals the wiring figure of signoff's pex check for the same layout: 449.58 and 666.48 fF in
run V2, 544.01 and 745.53 fF in run V3.

| net | V2 to VDD (fF) | V2 total (fF) | V3 to VDD (fF) | V3 total (fF) |
|---|---|---|---|---|
| IN1 | 10.93 | 88.73 | 4.54 | 89.77 |
| IN2 | 2.63 | 59.67 | 3.26 | 52.72 |
| IN3 | 1.21 | 71.71 | 1.32 | 67.41 |
| N1 | 18.62 | 83.95 | 9.35 | 79.49 |
| IOUT | 1.08 | 30.98 | 1.63 | 27.79 |
| x1.x1_vbp | 10.23 | 15.15 | 32.94 | 47.47 |
| x1.x1_vbpc | 3.86 | 26.92 | 26.49 | 52.51 |
| x1.x2_vbp | 10.27 | 15.03 | 33.08 | 47.16 |
| x1.x2_vbpc | 9.08 | 26.92 | 28.01 | 52.49 |
| x2.x1_vbp | 13.77 | 20.62 | 36.61 | 52.96 |
| x2.x1_vbpc | 4.43 | 36.26 | 27.60 | 61.76 |
| x2.x2_vbp | 10.22 | 15.03 | 32.93 | 47.16 |
| x2.x2_vbpc | 3.86 | 26.93 | 26.50 | 52.50 |
| both VDTAs in all | | 1,114.07 | | 1,287.09 |

In V3 the bias nets gain wiring over the bypass band's well, which is VDD, and each holds
0.77 pF of gate besides. The bypass's gate capacitance is a device's, not wiring, and is not
in this table.

PSRR, f0 and Q at the five corners follow, schematic against stand-in, from run V3, with
the stand-in's PSRR of run V2 for the layouts without the bypass.

| corner | PSRR LP (nA): V2 stand-in, V3 schematic, V3 stand-in | PSRR BP (nA): the same | f0 (MHz): schematic, stand-in | Q: schematic, stand-in |
|---|---|---|---|---|
| tt | 27.36, 1.92, 6.83 | 27.50, 1.97, 6.96 | 1.6162, 1.6539 | 0.7021, 0.6886 |
| slow_hot | 25.06, 2.04, 6.34 | 25.18, 2.09, 6.49 | 1.4413, 1.4729 | 0.7165, 0.7045 |
| slow_cold | 25.52, 1.91, 6.62 | 25.56, 1.96, 6.75 | 1.4739, 1.5090 | 0.6992, 0.6863 |
| fast_cold | 29.76, 1.90, 7.06 | 29.91, 1.95, 7.19 | 1.8120, 1.8534 | 0.6947, 0.6813 |
| fast_hot | 29.18, 1.93, 6.58 | 29.28, 1.98, 6.72 | 1.7725, 1.8065 | 0.7073, 0.6986 |

Over 30 samples at tt the stand-in gave PSRR 6.54 to 7.30 nA (LP) and 6.69 to 7.45 nA (BP)
in run V3, against 26.26 to 28.22 nA in run V2. The schematic gains from the bypass too,
from 4.72 to 5.48 nA over the corners in run V2 to 1.90 to 2.09 nA. PSRR is under the goal
of 10 nA at every corner and sample of the stand-in.

The stand-in's f0 is 1.9 to 2.4 % over the schematic's, and at fast_cold it is over the
row's 1.8308 MHz in both runs: 1.8511 MHz in V2, 1.8534 MHz in V3. Its Q over 30 samples
runs from 0.6404 to 0.7312 in V3 (row 0.6363 to 0.7777). The stand-in has no wiring between
the VDTAs and the passives and no C1 to C2 coupling, both of which lower f0. The biquad's
layout is re-centred on its own extraction. Adding devices changes which mismatch draw each device
gets, so a sample of V2 and the same sample of V3 are not the same circuit. tune_q_min on
the stand-in, at fast_cold in both runs, is 0.6650 in V2 and 0.6809 in V3 (row 0.6363).

## 7. Operating point

From ngspice's own start the biquad's operating point needs gmin stepping (the first table
below). Three things are behind it.

- ngspice's first Newton step puts every VBIC junction at its critical voltage (its VBIC
  load routine, read in ngspice's source), where an npn13G2 carries about vt/sqrt(2), 18 mA,
  and heats its thermal node (11.4 kK/W at Nx = 1, the kit's card) far from its level. In
  probe runs, not kept, the hot corners failed with every electrical node at its level and
  converged once the nodeset also held the thermal nodes at zero rise.
- A collector cascode whose gate VCAS starts under its collector plus a threshold is off,
  so the collector hangs between an HBT and an open cascode. In probe runs, not kept,
  slow_cold failed with VCAS left free or started at 0.5, 1.2, 1.8 or 2.2 V, and converged
  from 2.45 V, the replica's level, or 3.0 V.
- An npn13G2 with no collector current, such as a shorted dummy of the layout, does not
  converge by Newton in ngspice 45 at 24 C and over, even alone in a deck of its own. Its
  terminals sit on VSS, a source, so no nodeset reaches it.

The benches' start (taflay/benches.py) holds IB1 to IB4 at 0.8 V, IN1 to IN3 at VCM, every
active HBT's terminals near their levels, its thermal node at 0 K of rise and both VCAS
nets at 2.45 V, with a 1 Tohm leak from every node. It is made from the netlist that the
bench runs on, schematic or extraction. The vce check takes the same start.

Iterations and analysis time of one op follow, from run V3: the op bench from a start at
IB1 to IB4 and IN1 to IN3 alone, and from the benches' start, at the five corners and over
30 samples at tt. Analysis time is ngspice's own count for the op.

| netlist | start | runs direct | iterations | analysis time (s) |
|---|---|---|---|---|
| schematic | inputs alone | 0 of 35 | 1,514 to 2,930 | 0.86 to 2.21 |
| schematic | benches' start | 35 of 35 | 21 to 56 | 0.04 to 0.11 |
| stand-in | inputs alone | 0 of 35 | 1,293 to 3,206 | 1.12 to 3.93 |
| stand-in | benches' start | 2 of 35 | 21 to 3,321 | 0.07 to 3.60 |

From the benches' start each corner took this, in the same run.

| corner | schematic | stand-in |
|---|---|---|
| tt | direct, 21 iterations, 0.045 s | stepped, 1,544 iterations, 1.63 s |
| slow_hot | direct, 27 iterations, 0.052 s | stepped, 1,788 iterations, 2.31 s |
| slow_cold | direct, 23 iterations, 0.042 s | direct, 23 iterations, 0.077 s |
| fast_cold | direct, 21 iterations, 0.041 s | direct, 21 iterations, 0.074 s |
| fast_hot | direct, 56 iterations, 0.113 s | stepped, 1,762 iterations, 2.11 s |

On the stand-in only the two cold corners converge directly. Run V4 is
`doc/studies/opstart.sh` on commit 008fe03, on the stand-in that run V3 wrote. It ran one
npn13G2, collector at 1.5 V, alone at 0 to 85 C, and the stand-in's op bench at tt,
slow_hot, fast_hot and tt sample 1 from four starts.

| one npn13G2 | VBE 0 V | VBE 0.1 V | VBE 0.2 V | VBE 0.4 V |
|---|---|---|---|---|
| 0 C | direct, 7 | direct, 7 | direct, 7 | direct, 6 |
| 20 C | direct, 10 | direct, 8 | direct, 8 | direct, 8 |
| 24 C | stepped, 138 | direct, 10 | direct, 9 | direct, 8 |
| 27 C | stepped, 139 | direct, 13 | direct, 8 | direct, 8 |
| 85 C | stepped, 241 | stepped, 241 | stepped, 241 | stepped, 141 |

The stand-in holds 14 shorted npn13G2 dummies, collector, base and emitter on VSS. These are
the attempts on it, with the iterations of each run.

| start | tt | slow_hot | fast_hot | tt sample 1 |
|---|---|---|---|---|
| the benches' start | stepped, 1,544 | stepped, 1,788 | stepped, 1,762 | stepped, 2,089 |
| every node at its level from a converged op of the same run | stepped, 2,210 | stepped, 1,477 | stepped, 1,626 | stepped, 2,093 |
| the same with 1,000 Newton iterations allowed | stepped, 4,010 | stepped, 2,377 | stepped, 2,526 | stepped, 3,893 |
| the benches' start, the dummies taken out of a copy | direct, 21 | direct, 27 | direct, 74 | direct, 21 |

Holding the dummies' own thermal nodes as well changed nothing in a probe at tt, slow_hot
and sample 1, not kept. A probe with a copy of the kit's model card and its vo or hrcf
removed converged in 10 iterations alone at 27 C. That copy is kit text, so it is not
kept, and no bench may change the card.

The dummies stay: without them the end devices of each ABBA row see a neighbour on one
side only, a systematic offset between the sides that the kit's mismatch model does not
hold. The extracted VDTAs, and so the extracted biquad, therefore still reach their
operating point by gmin stepping at 27 C and over, in up to 3.6 s of analysis an op in run
V3. The case stays a listed miss (taflay:miss:start_extracted).

## 8. Open

- The stand-in's f0 at fast_cold is over the row (section 6), and its Q over 30 samples
  comes within 0.005 of the row. "The biquad's layout" re-centres the biquad on its own
  extraction.
- The extracted op needs gmin stepping at 27 C and over while the layout's dummies are in
  the netlist (section 7).
- N1 keeps 9.35 fF to VDD and the outputs tied to it (section 6). It also couples 13.5 fF
  to vdta1's VCAS and 7.1 fF to vdta2's, which the replicas make from PMOS sources on VDD;
  what ripple VCAS carries is not measured.
- The two VDTAs take 23,142 um^2 together, against about 7,000 for five sections in the
  area plan. The bands and channels of the stacked floorplan and the four bypass bands cost
  the difference. The area row is a stretch row; "The biquad's layout" records its attempts.
- The supply current of the replicas is not measured by a bench yet.
