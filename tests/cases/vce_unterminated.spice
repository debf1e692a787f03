* ==========================================================================================
* vce_unterminated.spice: a .subckt with no .ends
* ==========================================================================================
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
XQ1 C1 VCM E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
RB1 IB1 VSS 100k
