* ==========================================================================================
* vce_none.spice: a biquad with no npn13G2
* ==========================================================================================
.subckt load A B
R1 A B 100k
.ends load

.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
X1 IN1 VCM load
X2 IN2 VCM load
X3 IN3 VCM load
RB1 IB1 VSS 100k
RB2 IB2 VSS 100k
RB3 IB3 VSS 100k
RB4 IB4 VSS 100k
.ends biquad
