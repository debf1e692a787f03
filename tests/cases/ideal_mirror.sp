* ==========================================================================================
* ideal_mirror.sp: behavioural 1:K mirror for the bench tests
* ==========================================================================================
* Ideal elements: tests only, never a cell.
.subckt mirror_n14 G D1 VSS
.param k=4
VSENS G N 0
RD N VSS 400k
FOUT D1 VSS VSENS {k}
.ends mirror_n14
