* ==========================================================================================
* ideal_ota.sp: behavioural OTA section for the bench tests
* ==========================================================================================
* Ideal elements: tests only, never a cell.
* OP injects +GM (vINP - vINN) after a single pole of time constant TAU; ON sinks the same.
.subckt ota INP INN OP ON IB VCAS VDD VSS
.param gm=62.1u tau=0.5n
EVD X VSS INP INN 1
RP X Y 1k
CP Y VSS {tau/1k}
GOP VSS OP Y VSS {gm}
GON ON VSS Y VSS {gm}
RIB IB VSS 500k
.ends ota
