* start_flat: a flat biquad as an extraction writes it, one active HBT and one dummy
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
X0 x1_c1 IN1 x1_e1 VSS npn13g2 nx=1
X1 VSS VSS VSS VSS npn13g2 nx=1
X2 IOUT x1_vcas x1_c1 VSS sg13_hv_nmos w=2u l=0.5u
C0 x1_vcas VSS 1f
.ends biquad
