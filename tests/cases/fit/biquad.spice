* ==========================================================================================
* biquad.spice: kit pairs, chains and units in an ideal-output biquad
* ==========================================================================================
* Ideal tails and outputs: tests only, never a cell. Each section is a kit npn13G2 pair on an
* ideal tail, its collectors held at VCM by 0 V meters. F sources copy half the difference
* of the two sides into the section's nodes with the signs of taflay/topology.py, so the
* section's gm is the pair's, g1 g2 / (g1 + g2). R1 and R2 are the kit's rppd chains of
* taflay/sizing.py, C1 and C2 its cap_cmim units, and three capacitors stand for wiring.
* Device names are numbers, as extraction leaves them. Hand values at 27 C: a device carries
* its tail over twice its count a side, and its gm is IC / VT.

.subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS
* bias inputs
RB1   IB1  VSS  100k
RB2   IB2  VSS  100k
RB3   IB3  VSS  100k
RB4   IB4  VSS  100k

* gm1: IN2 against VCM, 2 a side, common side first; -gm1 v(IN2) into N1
X101  c1c  VCM  e1   VSS  npn13g2 nx=1
X102  c1c  VCM  e1   VSS  npn13g2 nx=1
X103  c1s  IN2  e1   VSS  npn13g2 nx=1
X104  c1s  IN2  e1   VSS  npn13g2 nx=1
IT1   e1   VSS  6.6u
VM1S  VCM  c1s  0
VM1C  VCM  c1c  0
F1S   VCM  n1   VM1S -0.5
F1C   VCM  n1   VM1C  0.5

* gm2: N1 against VCM, 2 a side; -gm2 v(N1) into IN1
X111  c2s  n1   e2   VSS  npn13g2 nx=1
X112  c2c  VCM  e2   VSS  npn13g2 nx=1
X113  c2s  n1   e2   VSS  npn13g2 nx=1
X114  c2c  VCM  e2   VSS  npn13g2 nx=1
IT2   e2   VSS  6.6u
VM2S  VCM  c2s  0
VM2C  VCM  c2c  0
F2S   VCM  IN1  VM2S -0.5
F2C   VCM  IN1  VM2C  0.5

* gm3, first pair: IN1 against VCM, 4 a side; +gm3 v(IN1) into IN3
X121  c3s  IN1  e3a  VSS  npn13g2 nx=1
X122  c3s  IN1  e3a  VSS  npn13g2 nx=1
X123  c3s  IN1  e3a  VSS  npn13g2 nx=1
X124  c3s  IN1  e3a  VSS  npn13g2 nx=1
X125  c3c  VCM  e3a  VSS  npn13g2 nx=1
X126  c3c  VCM  e3a  VSS  npn13g2 nx=1
X127  c3c  VCM  e3a  VSS  npn13g2 nx=1
X128  c3c  VCM  e3a  VSS  npn13g2 nx=1
IT3A  e3a  VSS  8.2u
VM3S  VCM  c3s  0
VM3C  VCM  c3c  0
F3S   VCM  IN3  VM3S  0.5
F3C   VCM  IN3  VM3C -0.5

* gm3, second pair: -gm3 v(IN1) into IN2, and gm3 v(IN1) drawn from IOUT
X131  c4c  VCM  e3b  VSS  npn13g2 nx=1
X132  c4s  IN1  e3b  VSS  npn13g2 nx=1
X133  c4c  VCM  e3b  VSS  npn13g2 nx=1
X134  c4s  IN1  e3b  VSS  npn13g2 nx=1
X135  c4c  VCM  e3b  VSS  npn13g2 nx=1
X136  c4s  IN1  e3b  VSS  npn13g2 nx=1
X137  c4c  VCM  e3b  VSS  npn13g2 nx=1
X138  c4s  IN1  e3b  VSS  npn13g2 nx=1
IT3B  e3b  VSS  8.2u
VM4S  VCM  c4s  0
VM4C  VCM  c4c  0
F4S   VCM  IN2  VM4S -0.5
F4C   VCM  IN2  VM4C  0.5
F5S   IOUT VCM  VM4S  0.5
F5C   IOUT VCM  VM4C -0.5

* gm4: IN3 against VCM, 2 a side; +gm4 v(IN3) into N1
X141  c5s  IN3  e4   VSS  npn13g2 nx=1
X142  c5s  IN3  e4   VSS  npn13g2 nx=1
X143  c5c  VCM  e4   VSS  npn13g2 nx=1
X144  c5c  VCM  e4   VSS  npn13g2 nx=1
IT4   e4   VSS  7.8u
VM5S  VCM  c5s  0
VM5C  VCM  c5c  0
F6S   VCM  n1   VM5S  0.5
F6C   VCM  n1   VM5C -0.5

* replica, every base on VCM, and two dummies
X151  VCM  VCM  er   VSS  npn13g2 nx=1
X152  VCM  VCM  er   VSS  npn13g2 nx=1
IR    er   VSS  3.3u
X161  VSS  VSS  VSS  VSS  npn13g2 nx=1
X162  VSS  VSS  VSS  VSS  npn13g2 nx=1

* R1: five 9.85 um segments from IN1 to VCM, out of order, and a dummy
X201  r1c  r1b  VSS  rppd w=1u l=9.85u
X202  IN1  r1a  VSS  rppd w=1u l=9.85u
X203  r1d  VCM  VSS  rppd w=1u l=9.85u
X204  r1a  r1b  VSS  rppd w=1u l=9.85u
X205  r1c  r1d  VSS  rppd w=1u l=9.85u
X206  VSS  VSS  VSS  rppd w=1u l=9.85u

* R2: nine 10.79 um segments from IN3 to VCM
X211  r2a  IN3  VSS  rppd w=1u l=10.79u
X212  r2a  r2b  VSS  rppd w=1u l=10.79u
X213  r2b  r2c  VSS  rppd w=1u l=10.79u
X214  r2c  r2d  VSS  rppd w=1u l=10.79u
X215  r2d  r2e  VSS  rppd w=1u l=10.79u
X216  r2e  r2f  VSS  rppd w=1u l=10.79u
X217  r2f  r2g  VSS  rppd w=1u l=10.79u
X218  r2g  r2h  VSS  rppd w=1u l=10.79u
X219  VCM  r2h  VSS  rppd w=1u l=10.79u

* C1 and C2: 86 and 45 units of 8.11 um
X301  n1   VSS  cap_cmim w=8.11u l=8.11u m=86
X302  IN2  VSS  cap_cmim w=8.11u l=8.11u m=45

* wiring: 60 fF on N1, 50 fF on IN2
C401  n1   VSS  50f
C402  IN2  VSS  40f
C403  n1   IN2  10f
.ends biquad
