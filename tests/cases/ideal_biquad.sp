* ==========================================================================================
* ideal_biquad.sp: behavioural biquad of eqs. (2) to (7) for the bench tests
* ==========================================================================================
* Ideal elements: tests only, never a cell. Each output injects sign x gm x (v(plus) -
* v(minus)) into its node, as the node table of taflay/topology.py. gm1 and gm2 follow
* IB1 and IB2, each sensed over rsense against its nominal value at 27 C; kout scales the
* z2- output alone.
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
.param gm1=62.1u gm2=62.1u gm3=76.9u gm4=73.2u g1=76.9u g2=39.1u c1=8.2p c2=4.7p kout=1
.param ib1=1.642478u ib2=1.642478u rsense=100k

* bias inputs
RIB1 IB1  VSS {rsense}
RIB2 IB2  VSS {rsense}
RIB3 IB3  VSS {rsense}
RIB4 IB4  VSS {rsense}

* VDTA1: z+ into N1, x- into IN1
BZ1  VCM  N1   I = {gm1} * v(IB1) / ({ib1} * {rsense}) * (v(VCM) - v(IN2))
BX1  IN1  VCM  I = {gm2} * v(IB2) / ({ib2} * {rsense}) * (v(N1) - v(VCM))

* VDTA2: z+ into IN3, z1- out of IN2, x+ into N1, z2- out of IOUT
GZ2  VCM  IN3  IN1 VCM {gm3}
GZ21 IN2  VCM  IN1 VCM {gm3}
GX2  VCM  N1   IN3 VCM {gm4}
GZ22 IOUT VCM  IN1 VCM {kout * gm3}

* passives
R1   IN1  VCM  {1 / g1}
R2   IN3  VCM  {1 / g2}
C1   N1   VSS  {c1}
C2   IN2  VSS  {c2}
.ends biquad
