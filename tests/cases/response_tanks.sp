* ==========================================================================================
* response_tanks.sp: known dips and peaks behind the biquad's pins
* ==========================================================================================
* Ideal elements: tests only, never a cell. Every response is an impedance read through a
* VCCS into IOUT, so each peak, dip and phase has a closed form. IN1 and IN2 meet at node A:
* R0 in series with a parallel tank (a bump at FB), shunted by two series traps (dips at
* FT1 and FT2). IN3 drives a parallel tank at B, a band pass at F0, and CANCEL times IN1's current
* is drawn from B again, so that with IN1, IN2 and IN3 driven together B is quiet.
* IB1 to IB4 each drive a parallel tank to VSS, IB3 two in series. I(IOUT) is G v(A) +
* G v(B) + GI the sum of the IB tanks' voltages, counted into the pin.
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
.param twopi=6.283185307179586
.param r0=1k g=0.5m cancel=1
.param rb=1e-3 fb=1.0meg qb=3
.param rt1=1e9 ft1=1.2meg qt1=2
.param rt2=1e9 ft2=2.0meg qt2=2
.param r3=10k f0=1.6meg q3=0.7
.param gi=1m
.param r1=2k f1=300k q1=1
.param r2=3k f2=600k q2=1
.param r3a=4k f3a=1.0meg q3a=2
.param r3b=2k f3b=4.0meg q3b=2
.param r4=1k f4=2.5meg q4=1

* inputs
VS1  IN1  A    0
VS2  IN2  A    0
VS3  IN3  B    0
FC   B    VCM  VS1 {cancel}

* node A: R0 and the bump tank, shunted by two traps
R0   A    P    {r0}
RPB  P    VCM  {rb}
LPB  P    VCM  {rb / (twopi * fb * qb)}
CPB  P    VCM  {qb / (twopi * fb * rb)}
RT1  A    T1   {rt1}
LT1  T1   U1   {r0 * qt1 / (twopi * ft1)}
CT1  U1   VCM  {1 / (twopi * ft1 * r0 * qt1)}
RT2  A    T2   {rt2}
LT2  T2   U2   {r0 * qt2 / (twopi * ft2)}
CT2  U2   VCM  {1 / (twopi * ft2 * r0 * qt2)}

* node B: the band pass of IN3
RB   B    VCM  {r3}
LB   B    VCM  {r3 / (twopi * f0 * q3)}
CB   B    VCM  {q3 / (twopi * f0 * r3)}

* bias inputs
R1   IB1  VSS  {r1}
L1   IB1  VSS  {r1 / (twopi * f1 * q1)}
C1   IB1  VSS  {q1 / (twopi * f1 * r1)}
R2   IB2  VSS  {r2}
L2   IB2  VSS  {r2 / (twopi * f2 * q2)}
C2   IB2  VSS  {q2 / (twopi * f2 * r2)}
R3A  IB3  M3   {r3a}
L3A  IB3  M3   {r3a / (twopi * f3a * q3a)}
C3A  IB3  M3   {q3a / (twopi * f3a * r3a)}
R3B  M3   VSS  {r3b}
L3B  M3   VSS  {r3b / (twopi * f3b * q3b)}
C3B  M3   VSS  {q3b / (twopi * f3b * r3b)}
R4   IB4  VSS  {r4}
L4   IB4  VSS  {r4 / (twopi * f4 * q4)}
C4   IB4  VSS  {q4 / (twopi * f4 * r4)}

* output
GA   IOUT VCM  A    VCM  {g}
GB   IOUT VCM  B    VCM  {g}
GI1  IOUT VCM  IB1  VSS  {gi}
GI2  IOUT VCM  IB2  VSS  {gi}
GI3  IOUT VCM  IB3  VSS  {gi}
GI4  IOUT VCM  IB4  VSS  {gi}
.ends biquad
