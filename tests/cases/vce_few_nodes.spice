* ==========================================================================================
* vce_few_nodes.spice: an instance short of its subckt's ports
* ==========================================================================================
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pair

.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
X1 C1 VCM E1 pair
.ends biquad
