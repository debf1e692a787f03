* ==========================================================================================
* vce_flat.spice: a flat extracted biquad, as Magic writes one
* ==========================================================================================
* biquad, extracted by Magic
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
X0 VSS VSS VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.1885n ps=0.7089m w=2u l=0.5u
+ pre_layout=0
X1 x1_x1_c1 x1_vcas x1_x1_on VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u
+ w=2u l=0.5u pre_layout=0
X26 VSS VSS VSS VSS npn13g2 nx=1
X28 x1_x1_c2 VCM x1_x1_e1 VSS npn13g2
+ nx=1
* a device split over three lines, a comment between them
X30 x1_x1_c1
* INP of x1.x1 is the pin IN2
+ IN2 x1_x1_e1
+ VSS npn13g2 nx = 1
X31 x2_cr VCM x2_er VSS NPN13G2 NX=1
XR1 IN1 VCM VSS rppd w=1u l=50.33u m=1 b=0
Cw0 IB1 IN2 2.2368e-16
Cw1 x1_x1_c1 VSS
+ 1.1e-15
R0 x2_cr x2_n 12.5
.ENDS biquad
