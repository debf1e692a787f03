* ==========================================================================================
* ideal_ota2.sp: behavioural ota2 for the bench tests
* ==========================================================================================
* Ideal elements: tests only, never a cell.
* ON1 sinks GM vINP; ON2 sinks K GM vINP, so ON2/ON1 = K.
.subckt ota2 INP INN OP ON1 ON2 IB VCAS VDD VSS
.param gm=76.9u k=0.9
EVD X VSS INP INN 1
GOP VSS OP X VSS {gm}
GON1 ON1 VSS X VSS {gm}
GON2 ON2 VSS X VSS {k*gm}
RIB IB VSS 500k
.ends ota2
