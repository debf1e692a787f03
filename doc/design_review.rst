Cases of the second review of the plan that held
================================================

Each case below was found by reading the plan (issue 5) and held when simulated; the fix is
in the design and a row or test keeps it fixed.

1. ota2's second z- output from the wrong collector
---------------------------------------------------

Architecture 4.1 sent pair B's side-1 collector to VDD, so ON2 could only be side 2's
collector, which injects +gm3 v(N3) out of IOUT where eq. (2)-(4) need -gm3 v(N3): every
response inverted, with every magnitude row still passing, since IOUT lies outside both
loops.

Fix: ON2 is pair B's side-1 collector (the INP side, like ON1), and pair B's side-2 collector
goes to VDD through its cascode (taflay/netlist/templates/ota2.spice.j2).

Shown by: tests/test_netlist.py::test_ota2_on2_is_pair_b_side_1 (the schematic);
the ota2 bench's signed ratio Re I(ON2)/I(ON1), +0.99997 at tt (doc/studies/ota.md, run S1),
and tests/test_benches.py::test_ratio_is_signed (a behavioural ota2 with ON2 inverted reads
-1); the own rows ota_ratio and ota_ratio_mc (0.9441 to 1.0593) fail an inverted ON2 at every
corner and sample. Not built yet: the lp bench's own sign rule (the real part of
I(IOUT)/I(IN2) at 10 kHz must be positive), written into the reason of the pending row
biquad:spec:lp_gain* until the lp bench exists (signoff refuses new non-tool pending rows).
