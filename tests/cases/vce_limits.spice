* ==========================================================================================
* vce_limits.spice: one npn13G2 past each VCE limit
* ==========================================================================================
* Ideal sources: tests only, never a cell. xqh sits at 1.005 V and xql at 0.295 V.
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
RIN1 IN1 VCM 100k
RIN2 IN2 VCM 100k
RIN3 IN3 VCM 100k
RB1  IB1 VSS 100k
RB2  IB2 VSS 100k
RB3  IB3 VSS 100k
RB4  IB4 VSS 100k

VE  E  VSS 1.3
VCH CH VSS 2.305
VCL CL VSS 1.595
XQH CH VCM E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQL CL VCM E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends biquad
