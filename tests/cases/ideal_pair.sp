* ==========================================================================================
* ideal_pair.sp: behavioural HBT pair for the bench tests
* ==========================================================================================
* Ideal elements: tests only, never a cell. The tail comes from B1 through VBE; side 1 sinks
* K1 of it, side 2 K2.
.subckt hbt_pair_d2 C1 C2 B1 B2 E VSS
.param k1=0.5 k2=0.5
VBE B1 E 0.75
F1 C1 VSS VBE {k1}
F2 C2 VSS VBE {k2}
.ends hbt_pair_d2
