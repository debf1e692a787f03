* coupling_known: capacitors with hand sums, through one level of hierarchy
* XS's pin Q is tied to VDD at the top, so its capacitors to Q count as to VDD.
.subckt sub A Q VDD VSS
C1 A Q 2f
C2 Q A 3e-15
C3 a_inner A 0.5f
C4 A VSS 1.5f
C5 a_inner VDD 4f
.ends sub
.subckt top IN VDD VSS
XS IN VDD VDD VSS sub
C6 VDD IN 10f
C7 IN VSS 0.25p
.ends top
