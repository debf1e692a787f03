* ==========================================================================================
* vce_known.spice: npn13G2 terminals held by ideal sources, VCE known
* ==========================================================================================
* Ideal sources: tests only, never a cell. Hand values are x1.xq1 0.9 V, x1.xq2 0.45 V
* and xqt 0.75 V; xqd is a dummy.

* one level down, with an inner collector held 0.45 V over E
.subckt cell C B E VSS
XQ1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 CI B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
VCI CI E 0.45
.ends cell

.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
* loads of the bench's inputs and bias currents
RIN1 IN1 VCM 100k
RIN2 IN2 VCM 100k
RIN3 IN3 VCM 100k
RB1  IB1 VSS 100k
RB2  IB2 VSS 100k
RB3  IB3 VSS 100k
RB4  IB4 VSS 100k

* x1: collector 2.4 V, base on VCM, emitter 1.5 V
VC1 C1 VSS 2.4
VE1 E1 VSS 1.5
X1  C1 VCM E1 VSS cell

* xqt: 1.6 V over 0.85 V
VCT CT VSS 1.6
VBT BT VSS 0.9
VET ET VSS 0.85
XQT CT BT ET VSS npn13G2 Nx=1 le=0.9u we=0.07u

* dummy
XQD VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends biquad
