* ==========================================================================================
* bias_source.sp: the biquad's bias inputs IB1 to IB4, drawn from VDD
* ==========================================================================================
* Ideal sources: a bench part, never a block's. IB1 and IB2 are PTAT, VT gm / IDEALITY for
* a 1:4 tail; IB3 and IB4 are n VT / R through a bench rppd the size of R1, so gm3 follows
* G1 and gm4 follows G2 at every corner. k scales IB1 and IB2 together (tuning).
* tests/test_bias_source.py holds every number here to taflay/design.py.
.subckt bias_source IB1 IB2 IB3 IB4 VDD VSS k=1

* PTAT: A/K
BIB1 VDD IB1 I = k * 5.472190e-09 * (temper + 273.15)
BIB2 VDD IB2 I = k * 5.472190e-09 * (temper + 273.15)

* VT over the bench rppd
BVT  RT  VSS V = 8.617333e-05 * (temper + 273.15)
VRS  RT  RS  0
XRB  RS  VSS VSS rppd w=1u l=50.33u m=1 b=0

* n VT / R: n = 1 / IDEALITY, and (gm4 / G1) / IDEALITY
FIB3 VDD IB3 VRS 1.022579
FIB4 VDD IB4 VRS 0.973378
.ends bias_source

* ------------------------------------------------------------------------------------------
* The same inputs for the noise bench
* ------------------------------------------------------------------------------------------
* The bench rppd's noise would reach the output through IB3 and IB4 and be counted as the
* block's. Here each of their copies passes a low-pass of 1 Hz built of controlled sources
* and a capacitor, which are noiseless, so the DC is the same and the rppd's noise is gone.
.subckt bias_source_quiet IB1 IB2 IB3 IB4 VDD VSS k=1
XB   IB1 IB2 S3  S4  VDD VSS bias_source k={k}
VS3  S3  VSS 0
VS4  S4  VSS 0

* IB3: the copy as a voltage, 1 V/A, then 1 S against 0.159 F
HQ3  H3  VSS VS3 1
GQ3  VSS L3  H3  VSS 1
GR3  L3  VSS L3  VSS 1
CQ3  L3  VSS 0.1591549
GIB3 VDD IB3 L3  VSS 1

* IB4
HQ4  H4  VSS VS4 1
GQ4  VSS L4  H4  VSS 1
GR4  L4  VSS L4  VSS 1
CQ4  L4  VSS 0.1591549
GIB4 VDD IB4 L4  VSS 1
.ends bias_source_quiet
