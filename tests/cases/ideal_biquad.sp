* ==========================================================================================
* ideal_biquad.sp: behavioural biquad of eqs. (2) to (7) for the bench tests
* ==========================================================================================
* Ideal elements: tests only, never a cell. Each output injects sign x gm x (v(plus) -
* v(minus)) into its node, as the node table of taflay/topology.py. gm1 and gm2 follow
* IB1 and IB2, each sensed over rsense against its nominal value at 27 C; kout scales the
* z2- output alone, and cubic gives it a term in the cube of its control voltage.
* With shot = 1 each pair's collector shot noise reaches the filter nodes (shot_side below).
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
.param gm1=62.1u gm2=62.1u gm3=76.9u gm4=73.2u g1=76.9u g2=39.1u c1=8.2p c2=4.7p kout=1
.param ib1=1.642478u ib2=1.642478u rsense=100k
.param cubic=0 shot=0 ic1=3.284956u ic2=3.284956u ic3=4.067844u ic4=3.872122u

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
BZ22 IOUT VCM  I = {kout * gm3} * (v(IN1) - v(VCM)) * (1 + {cubic} * (v(IN1) - v(VCM)) * (v(IN1) - v(VCM)))

* passives
R1   IN1  VCM  {1 / g1}
R2   IN3  VCM  {1 / g2}
C1   N1   VSS  {c1}
C2   IN2  VSS  {c2}

* collector shot noise, side 1 then side 2 of each pair; an unused side is on VDD
XS1A VDD  N1   VCM shot_side ic={ic1} share={shot / 2}
XS1B N1   VDD  VCM shot_side ic={ic1} share={shot / 2}
XS2A IN1  VDD  VCM shot_side ic={ic2} share={shot / 2}
XS2B VDD  IN1  VCM shot_side ic={ic2} share={shot / 2}
XS3A IN2  IN3  VCM shot_side ic={ic3} share={shot / 2}
XS3B IN3  IN2  VCM shot_side ic={ic3} share={shot / 2}
XS3C IOUT VDD  VCM shot_side ic={ic3} share={shot / 2}
XS3D VDD  IOUT VCM shot_side ic={ic3} share={shot / 2}
XS4A VDD  N1   VCM shot_side ic={ic4} share={shot / 2}
XS4B N1   VDD  VCM shot_side ic={ic4} share={shot / 2}
.ends biquad

* One side of a pair. RSH's thermal noise 4 k T / RSH is 2 q IC at 27 C, since RSH is
* 2 VT / IC; VSH shorts it, so no DC leaves the loop. The tail holds the pair's sum, so the
* noise reaches the side's own collector and the other side's as halves of opposite sign.
.subckt shot_side OWN OTHER REF ic=1u share=0
RSH  D     0     {2 * 8.617333262e-5 * 300.15 / ic}
VSH  D     0     0
FOWN REF   OWN   VSH {share}
FOTH OTHER REF   VSH {share}
.ends shot_side
