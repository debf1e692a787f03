* ==========================================================================================
* vce_pair_ab.spice: xqa at 0.7 V before xqb at 0.5 V
* ==========================================================================================
* Ideal sources: tests only, never a cell. xqa sits at 0.7 V and xqb at 0.5 V.
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
RIN1 IN1 VCM 100k
RIN2 IN2 VCM 100k
RIN3 IN3 VCM 100k
RB1  IB1 VSS 100k
RB2  IB2 VSS 100k
RB3  IB3 VSS 100k
RB4  IB4 VSS 100k

VE  E  VSS 1.3
VCA CA VSS 2.0
VCB CB VSS 1.8
XQA CA VCM E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB CB VCM E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends biquad
