# The project's review table

One row for each finding of the design review of the plan (DR-1 to DR-17, architecture.md and
its design review), naming the test or run that shows it, or the build step that will. "Shown"
means the named test or run exists in this repository and passes in CI; "to come" names the
step of the build order (architecture 13) that will show it.

| id | finding | shown by | state |
|---|---|---|---|
| DR-1 | section bandwidth moves f0 | the ota bench's `ota.delay_ns` at every corner, own row `ota_delay` (at most 1.1 ns) on the extracted ota in every CI run; doc/studies/ota.md section 5 (schematic 0.17 to 0.26 ns, run S1) and section 8 (extracted 0.59 to 0.79 ns, run S5); the f0 centring needs the bp bench | measured (ota); bp and tune benches to come (step 3) |
| DR-2 | f0 and Q from the peak sample are quantised | the bp bench's interpolated crossings and its ideal-biquad validation at 1.679 MHz | to come (step 3) |
| DR-3 | IOUT counted into the pin | tests/test_topology.py: taflay/topology.py's node table, with I(IOUT) counted into the pin, equals eqs. (2) to (6) as a complex ratio of +1 within 1e-9 at five frequencies, at the design point and at unequal values; each single sign flip and the opposite sense fail, and three flips that a magnitude-only check would pass fail the complex check; tests/test_biquad_wiring.py: the biquad schematic wires that table | shown |
| DR-4 | four devices a pair, gm from the sides | tests/test_netlist.py (Q1A, Q1B, Q2A, Q2B in the ota schematic); tests/test_gm_probes.py (four gm probes, g1 g2 / (g1 + g2) equals the bench's gm within 2 %); LVS of the drawn ota (19 devices) and ota2 (30 devices) device for device with sizes in `signoff run signoff/biquad.toml`; tests/test_ota_layout.py (the drawn cells hold the schematic's devices) | shown |
| DR-5 | eq. (8) fit at the corners | the fit bench with G and C at the corner | to come (step 5) |
| DR-6 | guard rings: which ring counts | guard-ring check tests and the guard_ring_deleted fault; the rings themselves are drawn by the guard_ring primitive (tests/test_guard_ring.py) | primitive built; check to come (step 4) |
| DR-7 | noise bench syntax | the noise bench on the ideal biquad | to come (step 5) |
| DR-8 | CI over 60 min on 2 cores | doc/ci-budget.md: every stage of `make signoff` measured on 8 cores (18.6 s, run B1) and on two (42.0 s, `taskset -c 0,1`, run B2), and the finished biquad projected at about 12 minutes on two | measured for this issue's stages; vdta1 and vdta2 are listed in signoff/biquad.toml only until the biquad layout covers them, and the cascode_removed fault rebuilds the netlists alone (doc/ci-budget.md, runs B4 and B5); the biquad's to come (step 4) |
| DR-9 | supply at fast_hot | the op bench at five corners | to come (step 3) |
| DR-10 | tail ratio per section | taflay/design.py TAIL_RATIO; tests/test_design.py::test_ratio_is_per_section and tests/test_netlist.py::test_tail_ratio_names_the_cell (a 1:8 section is a cell of its own, ota_t8); tests/test_ota_layout.py::test_tail_ratio_follows_design (the layout follows the ratio, its cells named after it) ; tests/test_vdta.py::test_gm4_section_follows_its_own_ratio and test_layout_builds_the_patched_section (vdta2's section 2 follows gm4's ratio alone, ota_t8 in both views) | shown; the gm4_tail_doubled fault to come (step 3) |
| DR-11 | swings, THD, noise | thd and noise benches | to come (steps 5, 6) |
| DR-12 | the PSRR set-ups | the psrr bench's Norton source | to come (step 3) |
| DR-13 | R2 supply | R2's own review | to come (release 2) |
| DR-14 | cap unit and area | cap_array test of the unit's model capacitance | to come (step 3) |
| DR-15 | f0 margin at fast | the bp bench at fast_cold and fast_hot | to come (step 3) |
| DR-16 | no signal through a MOS mirror | the ota and ota2 templates (outputs are collectors through cascodes; MOS mirrors carry bias only); doc/studies/ota.md section 6: ON2/ON1 over 30 samples, sigma 0.89 %, least 0.97838 (schematic, run S2), and section 8: sigma 1.2 %, least 0.96729 of 150 (extracted, run S6); own rows `ota_ratio`, `ota_ratio_mc` on the extracted ota2 | shown for the section; lp_gain_mc to come (step 3) |
| DR-17 | a collector output's sense | tests/test_netlist.py::test_op_is_side_2_collector; tests/test_benches.py::test_op_sense_is_signed (a flipped output reads -62.1 uS); `ota_gm` is signed, so a flipped OP fails it at every corner | shown |
