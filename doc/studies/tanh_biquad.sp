* ==========================================================================================
* tanh_biquad.sp: the biquad with every section a plain tanh pair
* ==========================================================================================
* Ideal elements: a study's estimate, never a cell. The node table is that of
* tests/cases/ideal_biquad.sp. Each output is (IT/2) tanh(vd / 2VT) with VT at the run's
* temperature, so its small-signal gm is IT / 4VT. The tails of gm1 and gm2 are four times
* IB1 and IB2, which the bench's bias_source makes k VT gm / IDEALITY; those of gm3 and gm4
* are 4 VT gm / IDEALITY. The tail is the real pair's, so the small-signal gm of this ideal
* pair lies 1 / IDEALITY above the design's.
* Two linearised sections for the remedies' estimate, each with the same small-signal gm:
* widen = N is a pair of N times the tail whose voltage scale is N VT, as emitter
* degeneration gives it; doublet = 1 is a multi-tanh doublet, two pairs of 0.75 times the
* tail each, offset by +-1.317 VT so that the cubic term is nil. Both act on gm1 and gm4.
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
.param gm3=76.9u gm4=73.2u g1=76.9u g2=39.1u c1=8.2p c2=4.7p
.param ratio=4 ideality=0.97792 rsense=100k
.func vt() {8.617333262e-5 * (temper + 273.15)}
.param widen=1 doublet=0
.func pair(tail, vd) {tail / 2 * tanh(vd / (2 * vt()))}
.func wide(tail, vd) {widen * tail / 2 * tanh(vd / (2 * widen * vt()))}
.func twin(tail, vd) {0.75 * tail / 2 * (tanh((vd + 1.317 * vt()) / (2 * vt()))
+ + tanh((vd - 1.317 * vt()) / (2 * vt())))}
.func linear(tail, vd) {doublet * twin(tail, vd) + (1 - doublet) * wide(tail, vd)}

* bias inputs
RIB1 IB1  VSS {rsense}
RIB2 IB2  VSS {rsense}
RIB3 IB3  VSS {rsense}
RIB4 IB4  VSS {rsense}

* VDTA1: z+ into N1, x- into IN1
BZ1  VCM  N1   I = linear({ratio} * v(IB1) / {rsense}, v(VCM) - v(IN2))
BX1  IN1  VCM  I = pair({ratio} * v(IB2) / {rsense}, v(N1) - v(VCM))

* VDTA2: z+ into IN3, z1- out of IN2, x+ into N1, z2- out of IOUT
BZ2  VCM  IN3  I = pair(4 * vt() * {gm3} / {ideality}, v(IN1) - v(VCM))
BZ21 IN2  VCM  I = pair(4 * vt() * {gm3} / {ideality}, v(IN1) - v(VCM))
BX2  VCM  N1   I = linear(4 * vt() * {gm4} / {ideality}, v(IN3) - v(VCM))
BZ22 IOUT VCM  I = pair(4 * vt() * {gm3} / {ideality}, v(IN1) - v(VCM))

* passives
R1   IN1  VCM  {1 / g1}
R2   IN3  VCM  {1 / g2}
C1   N1   VSS  {c1}
C2   IN2  VSS  {c2}
.ends biquad
