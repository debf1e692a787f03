.. ========================================================================================
.. doc/design_review.rst: every review case of the plan, with its cover
.. ========================================================================================

Design review cases
===================

1. Scope
--------

The plan of the biquad ("taflay, architecture of the current-mode TISO VDTA biquad on
SG13G2") had three reviews. The first, by reading before any code, found DR-1 to DR-17. The
second read the plan against the first transistor-level sections and found one case, SR-1.
The third read the layout and extraction step and found DR-18 to DR-22. The fourth read the
plan for the responses, the stretch benches, mismatch at every corner and release 2 against
the extracted biquad, and found DR-23 to DR-30. FR-1 was found by a measurement after them.
Each case below keeps its failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Where the cover is not built yet, the last column names the
build step that will add it. tests/test_design_review.py reads this table and fails when a
case lacks a column or names a test that does not exist.

Severity is high where a binding row, a sign-off check or a planted fault would be judged
wrongly, medium where a budget, a stretch row or a margin is at stake, and low where the case
concerns a later release.

2. Cases
--------

Runs are named by their document: S1 to S6 by "The OTA section study", B1 to B16 by "CI
budget", Q0 to Q4 by "The biquad on its schematic", V1 to V4 by "The VDTAs vdta1 and
vdta2", L1 to L7 by "The biquad's layout", R1 by "The biquad's five responses and its
bias gains", N1 and N2 by "The biquad's noise, distortion and input range" and A0 and A1
by "The Verilog-A model and its agreement". The table follows.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR-1. Single-pole sections at 40 MHz move f0 to 1.92 to 1.97 MHz at the fast corners,
       and Q to 0.77 to 0.94 at k = 2.5.
     - high
     - No signal mirror: the outputs are the pair's collectors through cascodes. Own row
       ota_delay holds the section's excess delay to 1.1 ns, and f0 is centred with the
       measured excess phase.
     - The ota bench's delay_ns at every corner on the extracted ota, judged by ota_delay in
       every CI run; the OTA section study, runs S1 (schematic) and S5 (extracted). The bp and
       tune benches at every corner on the biquad schematic: run Q1 reads f0 1.8072 MHz at
       fast_cold and Q 0.6882 there at k = 2.5.
   * - DR-2. f0 and Q read from the peak sample are quantised: an exact BP at 1.679 MHz reads
       1.778 MHz and Q 0.744, and an f0 of 1.34 MHz passes.
     - high
     - f0 = sqrt(fl fu) and Q = f0 / (fu - fl) from interpolated -3 dB crossings.
     - tests/test_biquad_benches.py::test_bp_reads_eq8 (the design point, 10^6.2 Hz, 1.679 MHz
       and C at +10 % and -10 %) and ::test_tune_reads_eq8_at_every_k, each within 1 %; run Q1
       of "The biquad on its schematic" gives 0.73 % as the largest error.
   * - DR-3. The z2- output drives -gm3 v(N3) out of the pin, so I(IOUT) counted out of the
       pin is the negative of eqs. (2) to (4).
     - high
     - I(IOUT) is counted positive into the pin in every bench and model.
     - tests/test_topology.py::test_table_passes, ::test_sense_out_of_pin_fails,
       ::test_single_flip_fails and ::test_magnitude_check_misses_flip;
       tests/test_biquad_wiring.py::test_schematic_table_is_the_proven_table. The Verilog-A
       model counts I(IOUT) into the pin too: tests/test_va.py::test_inverted_in1_fails_the_hp_ratio
       and ::test_va_with_in1_inverted_loses_the_hp_sense; the va bench's sense row, 3 of 3
       at tt in run A1 of "The Verilog-A model and its agreement".
   * - DR-4. One schematic device a side against two drawn gives an LVS size error, and two
       a side make a fit read half the section gm.
     - high
     - Four instances a pair (Q1A, Q1B, Q2A, Q2B), one a drawn device; a section's gm is
       g1 g2 / (g1 + g2) of its sides.
     - tests/test_netlist.py::test_ota_pair_is_four_named_hbts;
       tests/test_gm_probes.py::test_four_probes_give_the_bench_gm;
       tests/test_ota_layout.py::test_layout_holds_the_schematic_devices; LVS of ota and ota2
       in every sign-off run; tests/test_fit.py::test_sides_in_both_orders and
       ::test_known (each section's gm from its sides within 0.96 to 0.99 of IT/4VT); run C2
       of the corners and mismatch study, where the fit bench meets fit_f0_err and fit_q_err
       at the five corners.
   * - DR-5. At slow_hot C is 10 % high, so a fit against eq. (8) with the design C reads
       f0 10 % low on a perfect circuit.
     - medium
     - The fit takes G1 and G2 at the corner and C1 and C2 from the drawn units at the
       corner's unit capacitance, against the general eq. (7).
     - tests/test_fit.py::test_hidden_c_fails_the_row (ten hidden units read f0_err 6.17 %)
       and ::test_c1_just_past_f0_limit; run C2 of the corners and mismatch study: at most
       1.91 % of f0 and 3.01 % of Q at the five corners on the extracted biquad.
   * - DR-6. A ring check that accepts either ring, or the kit cell's own ring, passes when an
       hbt_pair's n-well ring is deleted.
     - high
     - Each HBT sits in a p-tap ring outside NWell inside an n-tap ring, and the array of C1
       and C2 in a p-tap ring. The kit cell's ring does not count.
     - tests/test_guard_ring.py::test_hole_and_box_are_clear_of_the_ring (the rings drawn);
       the ring check ``make check-rings`` with
       tests/test_guard_rings.py::test_hbt_without_its_n_tap_ring_fails,
       ::test_hbt_without_its_p_tap_ring_fails, ::test_a_ring_with_a_one_contact_gap_is_open,
       ::test_the_kit_cells_own_ring_alone_does_not_count and
       ::test_the_kits_npn13g2_read_from_its_gds. Run L7: 50 of 50 npn13G2 and 195 of 195 MIMs
       enclosed on the biquad, and the guard_ring_deleted fault caught with 6 npn13G2 not
       enclosed. In the same run the layout faults mirror_output_open and zplus_short fail
       lvs and metal_spacing_cut fails drc.
   * - DR-7. ``noise i(vs)`` stops ngspice 45 with "bad syntax", so the noise bench cannot run.
     - medium
     - .noise on the voltage of a 1 V/A CCVS that senses I(IOUT).
     - tests/test_noise.py::test_hand_sum_holds_the_ideal_biquads_total, where the bench
       prints out_na on the ideal biquad; run N1 of "The biquad's noise, distortion and
       input range" reads 7.274 to 9.072 nA on the extracted biquad at the five corners.
   * - DR-8. Six fault copies rebuilding the biquad take an estimated 70 to 100 minutes on two
       cores, over the 60-minute CI budget.
     - medium
     - The VDTAs are listed only until the biquad layout covers them; a fault build remakes
       the patched cell and the top; the tuning bench is one deck a corner.
     - The CI budget, runs B1 and B2 (every stage on 8 and on 2 cores), B4 and B5 (with
       the VDTAs and cascode_removed), B11 (the extracted biquad and both faults on 2
       cores, 517 s in all), B12 (all six faults on 2 cores, 54 s of them, 570 s in
       all) and B14 (with the noise and thd benches, 1,096 s in all).
   * - DR-9. Three outputs a section and a copy of IB for cascode bias draw 73 to 82 uA at
       fast_hot against the 80 uA row.
     - high
     - No spare output copies, one shared replica a VDTA; the budget is 67 uA at fast_hot.
     - tests/test_biquad_benches.py::test_supply_of_the_schematic_is_the_hand_sum; the op
       bench at the five corners in every sign-off run, 72.59 uA at fast_hot in run Q1.
   * - DR-10. The gm4_tail_doubled patch as first written doubles every tail, which gives f0
       4.5 MHz and Q 0.25 instead of halving Q.
     - high
     - A tail ratio a section in taflay/design.py; cells are named by their ratio; the patch
       moves gm4 alone from 1:4 to 1:8.
     - tests/test_design.py::test_ratio_is_per_section;
       tests/test_netlist.py::test_tail_ratio_names_the_cell;
       tests/test_vdta.py::test_gm4_section_follows_its_own_ratio and
       ::test_layout_builds_the_patched_section;
       tests/test_faults.py::test_gm4_tail_doubled_patches_gm4_alone; the faults check of
       every sign-off run, where spec:q_butterworth fails, and runs Q3 (Q = 0.347 at tt) and
       Q4 (0.3436 to 0.3552 over the corners).
   * - DR-11. N2 swings 80 to 90 mV with compression; THD is 3 % at 27 C and 6 % at 0 C; at
       k = 0.40 a 2 uA input clips; noise is 7 to 11 nA.
     - medium
     - A swing budget on N2, the input range stated in proportion to k, THD also at
       k = 0.40. Both stretch rows are expected to stay unmet.
     - Runs N1 and N2 of "The biquad's noise, distortion and input range": THD 1.456 to
       6.565 % at 2 uA, 62.7 to 392 % at k = 0.40, N2 swinging 71 to 102 mV, the 1 % input
       range 1.32 to 1.81 uA at k = 1, noise 7.27 to 9.07 nA; both rows stay stretch rows.
       tests/test_thd_bench.py::test_n2_swing_reads_the_nodal_solve.
   * - DR-12. With ideal input sources the LP and BP PSRR set-ups are the same circuit.
     - high
     - The driven input has a Norton source of 1 Mohm to VCM.
     - tests/test_biquad_benches.py::test_psrr_rows_differ_by_the_norton_source and
       ::test_psrr_reads_a_known_coupling; run Q1 reads 5.411 and 5.479 nA at fast_hot.
   * - DR-13. With IB1 and IB2 following VT/R too, the biquad alone draws about 76 uA at
       fast_hot, leaving 4 uA for the reference and the DACs.
     - low
     - None in release 1: the supply of the bias tile is an open question of release 2.
     - Build step 8: the bias tile's own review.
   * - DR-14. The cmim sidewall makes an 8.2 um unit 102.2 fF (f0 -1 %), and MIM spacing puts
       the array near 15,500 um^2.
     - medium
     - The unit is sized for 0.1 pF with its sidewall term (8.11 um); the area budget is
       26,500 um^2.
     - tests/test_cap_array.py::test_unit_is_a_tenth_of_a_picofarad (one unit of the
       array's side in ngspice at tt against the hand value and 100 fF, within 0.5 %). The
       own row cap_array_area prints the area of the drawn cell cap_c1c2 at every run. The
       biquad's area, 48,075 um^2 in run L4 after the attempts of runs L1 and L3, is
       printed by the stretch row area at every run.
   * - DR-15. The f0 margin at the fast corners is 3.5 %, not the 5 % first stated.
     - medium
     - The margin is stated as it is, and the f0 window is centred.
     - The bp bench at the five corners in every sign-off run; run Q1 reads 1.8072 MHz at
       fast_cold, 4.9 % of the band under the limit. Build step 5b re-centres f0 after
       extraction.
   * - DR-16. A MOS signal mirror cannot be both fast and matched at 1.6 uA: a 1 % match
       costs a pole of a few MHz.
     - high
     - Outputs from the pair's collectors through cascodes; MOS mirrors carry bias only;
       VDTA2's two z- outputs come from two pairs whose tail ratio sets the LP gain, with
       four npn13G2 a side so that the pairs' offset difference does not spend the LP band.
     - Own rows ota_ratio and ota_ratio_mc on the extracted ota2 in every CI run;
       the OTA section study, runs S2 (schematic) and S6 (extracted); lp_gain_mc on the biquad
       schematic, missed at two devices a side (run Q0, -0.569 dB) and met at four (run Q1,
       -0.187 dB at worst).
   * - DR-17. With OP taken from side 1's collector each section injects -gm (vINP - vINN),
       the DC loop turns positive and the operating point latches with LP at -62.6 dB.
     - high
     - OP is side 2's collector and ON side 1's.
     - tests/test_netlist.py::test_op_is_side_2_collector;
       tests/test_benches.py::test_op_sense_is_signed; own row ota_gm, signed, in every CI
       run.
   * - SR-1. With pair B's side-1 collector on VDD, ota2's ON2 can only be side 2's collector,
       which injects +gm3 v(N3) where eqs. (2) to (4) need -gm3 v(N3): every response is
       inverted while every magnitude row passes.
     - high
     - ON2 is pair B's side-1 collector, like ON1; pair B's side 2 goes to VDD through its
       cascode.
     - tests/test_netlist.py::test_ota2_on2_is_pair_b_side_1;
       tests/test_benches.py::test_ratio_is_signed; the ota2 bench's signed ratio, +0.99997
       at tt in the OTA section study, run S1; own rows ota_ratio and ota_ratio_mc; own row
       lp_gain_ratio on the lp bench's signed ratio, with
       tests/test_biquad_benches.py::test_inverted_output_passes_the_gain_and_fails_the_ratio.
   * - DR-18. PSRR fails once the VDTAs are extracted: 26.9 nA (LP) and 27.1 nA (BP) at tt
       against 20 nA. VBP and VBPC carry 27 to 36 fF each, only 3 to 4 fF of it to VDD, and
       VDTA1's unused XP bus runs beside IN1.
     - high
     - Each section holds VBP and VBPC to VDD with 0.77 pF of sg13_hv_pmos gate each
       (primitive moscap). The outputs that the biquad ties to VDD take the top buses of their
       channel, with VCM's bus directly under them. The sections' mirror tracks lie 1.2 um
       apart, and VBPC's line runs beside no emitter line.
     - The VDTA study, runs V2 (the layouts without the bypass) and V3 (with it), the psrr
       bench on the extracted VDTAs at five corners and 30 samples;
       tests/test_moscap.py::test_bypass_value_against_gate_area;
       tests/test_vdta.py::test_no_filter_bus_lies_beside_a_vdd_tied_bus. On the extracted
       biquad, run L4: 6.46 to 7.28 nA over the corners.
   * - DR-19. Once the biquad has a layout, a fault whose build remakes only the netlists
       leaves the unpatched layout to be extracted, and survives.
     - high
     - cascode_removed and gm4_tail_doubled build with ``make netlists top``, which redraws
       the biquad cell and every cell below it from the patched sources.
     - The faults check of run L4: both caught on the extraction of the copy's layout,
       vce_max 2.25 to 2.37 V and Q 0.317 to 0.333 over the corners. In run L6, built with
       ``make netlists`` alone, both survived. The four layout faults build with
       ``make top`` and are caught in run L7.
   * - DR-20. The plan's configuration drops ota2, on which ota_ratio and ota_ratio_mc are
       judged.
     - medium
     - ota and ota2 stay listed; vdta1 and vdta2 leave once the biquad covers them.
     - Own rows ota_ratio and ota_ratio_mc, judged on ota2 in run L4.
   * - DR-21. Capacitance on the resistor nodes IN1 and IN3 lowers Q most at the top of the
       tuning range, 4.1 % a 100 fF at k = 2.5.
     - medium
     - The biquad's top-level wiring on IN1 and IN3 is held under 30 fF each: their lines
       rise straight from the channel to R1 and R2 over vdta1.
     - The coupling table of run L5: 25.2 fF on IN1 and 23.8 fF on IN3 besides the VDTAs';
       tune_q_min 0.6936 at fast_cold in run L4.
   * - DR-22. The operating point converges only by true gmin stepping, about 2,200
       iterations and 7.8 s an op on the extracted VDTAs.
     - medium
     - The benches' start holds every active HBT's thermal node at zero rise and VCAS at the
       replica's level, besides the bias inputs, the filter nodes and the HBT terminals, and
       is made from whatever netlist of the biquad a bench runs on. The extracted VDTAs'
       shorted npn13G2 dummies still need gmin stepping at 27 C and over, as one does alone.
     - tests/test_standin.py::test_start_converges_directly_on_the_schematic and
       ::test_inputs_alone_need_gmin_stepping_on_the_schematic; the VDTA study, runs V3 and
       V4. ::test_start_converges_directly_on_the_extracted_standin is a listed miss. On the
       extracted biquad every run of run L5 converged, directly at the cold corners only.
   * - DR-23. A stretch row measured and missed is printed by signoff but stood in the
       pending list only as a comment, so CI's printed list did not name it.
     - medium
     - A measured and missed stretch row is a taflay:stretch:ROW row of signoff/pending with
       its best figure, worst corner and run.
     - signoff/pending holds area and cap_array_area from run L7, ap_flatness from run R1
       and noise and thd from run N1 as rows, which every CI run prints; the lock check of
       signoff run passes in run B13.
   * - DR-24. The noise bench measures the bench's own bias resistor, and its second
       computation cannot hold against the block's total.
     - medium
     - The bench feeds IB3 and IB4 through a noiseless low-pass; the hand sum is held to the
       HBT and resistor entries on the transistor filter and to the total on the ideal
       biquad.
     - tests/test_noise.py::test_hand_sum_holds_the_ideal_biquads_total (within 0.03 %);
       tests/test_bias_source.py::test_quiet_source_keeps_the_dc_and_drops_the_rppd_noise;
       ``make check-noise`` in every CI run; run N1: 7.973 nA at tt, the hand sum 0.937 of
       the HBT and resistor entries, and 0.89 to 0.99 over the corners.
   * - DR-25. The bias inputs reach IOUT with gain, so a bias source's ripple spends the
       PSRR budget.
     - medium
     - Bench bias_gain prints the peak of each input's gain; release 2 holds each IB's ripple
       to its share.
     - Run R1: 1.059, 2.033, 4.121 and 1.127 at tt, IB3 at 1.585 MHz, and the four at every
       corner; ``make bias-gain`` in every CI run (run B13);
       tests/test_response_benches.py::test_bias_gain_reads_each_input.
   * - DR-26. Corners and mismatch each met alone leave nothing between them: at slow_hot Q
       reached 0.7774 and one sample's f0 at fast_cold lay over its limit.
     - high
     - make mc at every corner; every binding row but f0 holds mean ± 3σ at every corner
       after Q and the LP gain were re-centred (NMOS bias units of 8 x 8 um, R2 2.44 % long).
     - tests/test_mc.py; runs M0 and C1 of the corners and mismatch study (doc/studies,
       corners_mc.md), sections 3 and 5.
   * - DR-27. The start names nodes that the extraction renames: ngspice ignored 36 of its
       terms, every HBT's thermal node, on the extracted biquad.
     - medium
     - ``make benches`` builds the start from the extracted netlist that signoff runs the
       decks on, without nodes inside kit devices, which signoff renames (tool row
       taflay:tool:device_nodes); ``make check-starts`` fails on any run whose log warns of
       an absent node.
     - tests/test_biquad_benches.py::test_decks_start_from_the_netlist_given and
       ::test_a_start_naming_a_node_the_netlist_lacks_is_found; tests/test_starts.py; run R1:
       36 absent terms from the schematic's start and none from the extraction's, the same
       iterations at every corner. The fit finds each pair's devices by their emitter and
       base nets: tests/test_fit.py::test_pairs_in_both_orders and
       ::test_pairs_that_are_not_the_biquad; run C2, 28 npn13G2 in pairs with the replicas
       and dummies left out.
   * - DR-28. No row can fail on a bias reference that never starts.
     - low
     - A start-up row on the current injected with the core held at zero, at every corner,
       and the fault startup_removed.
     - Build step 8: release 2's reference and its fault.
   * - DR-29. A trim search for each sample breaks the CI budget.
     - low
     - The code from one measurement and one run to verify it; CI takes 30 samples at tt and
       make mc 60 at each corner.
     - Build step 8: CI's time on two cores at release 2.
   * - DR-30. signoff run, make mc and make datasheet share one output folder that every call
       empties.
     - medium
     - One --out folder a call; CI writes the datasheet's signoff tables again from its own
       run and fails on a figure that differs.
     - make mc: tests/test_mc.py::test_a_corner_read_twice_fails and run C1, one folder a
       bench and corner under build/mc. The datasheet: .ci/run's stage datasheet (make
       check-datasheet) after its own signoff run and make bias-gain;
       tests/test_datasheet.py::test_a_copy_under_another_run_name_passes,
       ::test_f0_moved_just_past_its_printed_digits_fails_both_ways and
       ::test_a_table_missing_from_either_side_fails.
   * - FR-1. At slow_hot near f0 = 3.2 MHz the PMOS reference branch starved its NMOS sink,
       and psrr reached 32 nA.
     - high
     - PMOS units 4 um wide, not 2 (wide_loads).
     - The bench psrr_tune in every sign-off run;
       tests/test_biquad_benches.py::test_psrr_tune_picks_the_greatest_in_both_orders.
   * - FR-2. The datasheet left out the conditions under which its rows hold.
     - medium
     - Sections 1, 3, 8 and 9 give VCM's source, the input sources and the conditions of
       supply_current, bs_notch, noise and the bias ripple.
     - tests/test_datasheet.py::test_the_committed_datasheet_states_the_conditions_of_its_rows.

3. Left to the designers
------------------------

The plan leaves these open, which is not a fault: the mirror sizes and their mismatch (the
OTA study), the VCM value, the cascode bias details, and the cap unit's exact size and grid.
