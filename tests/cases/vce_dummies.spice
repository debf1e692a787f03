* ==========================================================================================
* vce_dummies.spice: a biquad whose only npn13G2 are dummies
* ==========================================================================================
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
RB1 IB1 VSS 100k
XD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XD2 VCM VCM VCM VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends biquad
