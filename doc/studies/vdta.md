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
between each two, all ports at the left edge. The sign-off run of this change (`make
signoff`, 8 cores) found both clean in the kit's DRC deck and matched by LVS device for
device: vdta1 49 devices and 11 ports, 6,984 um^2; vdta2 60 devices and 12 ports,
10,240 um^2.

The planted fault cascode_removed takes the ON output's cascode out of the ota cell. In the
same run signoff's faults check read VCE from 2.25 to 2.37 V, the worst at slow_cold, on
the collectors whose output the biquad ties to VDD.

## 4. Operating point

From its own start ngspice finds no operating point of the biquad at tt and slow_cold: it
reports NaN on the HBTs' self-heating nodes and every method of its own fails. The vce deck
therefore starts the bias and input nodes near their levels (`.nodeset`, IB1 to IB4 at
0.8 V and IN1 to IN3 at VCM) and sets `rshunt=1e12`, a 1 Tohm leak from each node to
ground, 1.65 pA at VCM. In probe decks (not kept) with the nodesets alone slow_hot failed,
and with the leak alone tt and slow_cold. With both, every corner converged. The biquad
study (its section 7) adds every HBT terminal to the start, which the vce deck and the
biquad's benches share.

## 5. Open

- The two VDTAs take 17,224 um^2 together, against about 7,000 for five sections in the
  area plan. The bands and channels of the stacked floorplan cost the difference. The
  area row is a stretch row and the biquad's floorplan is not drawn yet.
- The supply current of the replicas is not measured by a bench yet.
