* ==========================================================================================
* cells.spice: a few devices of each kind under biquad, for the noise sum check
* ==========================================================================================
.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
X1 x1_x1_c2 VCM x1_x1_e1 VSS npn13g2 nx=1
X2 IN1 VCM VSS rppd l=10.79u w=1u
X3 x1_x1_xl1a x1_x1_vbp VDD VDD sg13_hv_pmos l=1u w=1u
X4 x1_x1_e1 IB1 VSS VSS sg13_hv_nmos l=1u w=1u
X5 n1 x1_vcas x1_x1_c2 VSS sg13_hv_nmos l=1u w=1u
X6 IB1 IB1 VSS VSS sg13_hv_nmos l=1u w=1u
X7 x1_er IB1 VSS VSS sg13_hv_nmos l=1u w=1u
X8 n1 VSS cap_cmim l=8.11u w=8.11u
X9 VSS IB3 x2_x1_e2 VSS sg13_hv_nmos l=1u w=1u
Rfloat1 net_a 0 1e15
Rfloat10 net_b 0 1e15
.ends biquad
