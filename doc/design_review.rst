SCORA design review
===================

The plan was reviewed before design work began, by reviewers who had only the requirements and the plan. Each finding below names the case that failed, its severity, the fix that is now in the design (or the reason for none), and the test or run that covers it. Where the covering run belongs to the corner work that follows the first cut, the table says so plainly.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ff, 85 C, VA at 0.1 V with a 1:24 ratio leaves DT2 about 2 mV, outside the exponential region of the DTMOST, so the drift reaches about 640 ppm/C.
     - high
     - Ratio 1:8 and a DTMOST unit of 70 um / 0.5 um, so VA is 0.27 V at typical, 0.194 V at fast_hot and 0.332 V at slow_cold, and DT2 keeps 4.0 kT/q at fast_hot (core_block and opamp_block benches on the tree of commit 5910a09). The unit size was superseded by R1, which doubled the branch current and the unit to 140 um / 0.5 um at the same density; the ratio and the VA window stand.
     - The drift row at every corner, the model row at every corner, and the core_block bench, which prints ``vdt2_over_vt``.
   * - F2
     - fast_hot at code 1111b with K = 2 and 5 uA branches gives 5.0 to 5.8 pA/rtHz, because a source at VB reaches the output with a gain of about 1.6.
     - high
     - Branches of 10 uA with K = 1, and an op-amp input pair sized for low noise. Superseded by R1: branches of 20 uA with K = 0.5 and a degenerated mirror.
     - The noise row at every corner, at codes 1000b and 1111b, with each device's share of the noise power printed to the bench log.
   * - F3
     - A dead or stuck circuit (start-up enable on the wrong phase, op-amp inputs swapped) settles inside a 1 % band around its own wrong current and passes the settling rows.
     - high
     - Every bench prints its figure only if every output ends within 10 uA r(code) +-15 %. The function bench starts from power-down release, the powerdown bench from a working circuit.
     - The guard tests in tests/test_post.py (a dead output, a stuck one at 3 uA, a good one at code 1000b). The planted faults tests/faults/opamp_inputs_swapped.patch and tests/faults/startup_enable_phase.patch, both caught by the function_corners row (finding C1).
   * - F4
     - ss, -20 C, 1.08 V. A release at 30 % of the nominal current leaves VB - VA at -0.6 mV, which a 1 mV op-amp offset can overturn.
     - high
     - A replica of the branch current releases the pull-down at 59 to 79 % of nominal (core_block bench on the tree of commit 5910a09). VCAS is held at VSS in power-down so the cascodes conduct as soon as GATE falls. The replica's size was superseded by R12 and R15: it is now a tenth of a branch at L 2 um on 392 kOhm, and releases at 52 to 76 % over ss, tt and ff, -20 to 85 C and 1.08 to 1.32 V with VA - VB at least 15.8 mV there (core_block bench with --schematic on commit daa8f2c).
     - The core_block bench, which sweeps GATE with the loop broken and prints ``release_fraction`` and ``va_minus_vb_mv``. The 2 ms supply ramp over 300 mismatch samples at slow_cold and 100 at fast_hot, the one case where only the start-up leaves the zero-current state (make record-startup, records/startup_ramp.txt, finding R14).
   * - F5
     - ff, 85 C, 1.32 V with PD high. Long NMOS devices with VDD across them leak 40 to 400 nA.
     - high
     - Every NMOS with VDD across it in power-down sits on a minimum-length footer driven by pdb, and the pin inverters use 0.3 um / 0.13 um NMOS.
     - The powerdown row at fast_hot, run at codes 0000b and 1111b.
   * - F6
     - slow_cold at code 1000b with VA at 0.35 V and wcs rppd gives +20 %, and the trim search returns 0000b.
     - high
     - The VA window of F1, with the untrimmed current aimed within +-8 % at each corner.
     - The function_corners row at every corner and the trim row at every corner.
   * - F7
     - 27 C, ss transistors with bcs rppd and ff with wcs. The untrimmed current lands near +20 % and -17 %, beyond the +-15 % trim span.
     - medium
     - None inside the specified span, which stays as it is. The CI corners pair ss with wcs and ff with bcs.
     - The function and trim benches at both crossings, at 1.08 and 1.32 V, recorded outside CI with records/crossings.toml on commit 45a0d44. The untrimmed output lands at 12.31 uA (ss with bcs) and 8.55 uA (ff with wcs) at code 1000b, so the guard refuses those runs and the trim search prints no figure, and reports in its log that the codes needed (-1.41 and 16.58) are out of range.
   * - F8
     - The mismatch row with each source built of narrow 0.1 uA units repeated with m. The kit draws W and L once per instance, so the output sigma reaches 3.2 to 5.0 %.
     - medium
     - Every matched source is one instance with ng fingers, and no m is used on a matched device or on a subcircuit of the project. The sizes given here first (22.8 um / 2 um sources, 70 um / 0.5 um DTMOST units) were superseded by R1 and R12: the output bases are 35.2 um / 2 um with ng = 8, the DTMOST units 140 um / 0.5 um with ng = 28.
     - The mismatch row in CI (30 seeded samples), and the 300-sample runs of make record-mismatch in records/README.md.
   * - F9
     - ff, 85 C, VA at 0.1 V. The NMOS load of the op-amp sits within 30 mV of its threshold and the input noise rises from 16 to 27 nV/rtHz.
     - medium
     - The load is sized so that Vgs,load stays at most VA + Vsg,in - 4 kT/q at fast_hot.
     - The opamp_block bench, which prints the vds - vdsat margins of the input pair and the load, run at fast_hot.

Review of the first cut and of the changed architecture
-------------------------------------------------------

The first cut was reviewed by reading its netlists, benches and logs and by runs of its benches (findings R1 to R7). Its noise fix changed the architecture, so the changed blocks and the noise budget were then read by one fresh reviewer who had only the specification, the plan, the changed netlists, the budget and the gm/ID tables, and who ran simulations of its own (findings A1 to A7). Every figure in the Fix column comes from ``signoff sim`` runs on the working tree before the commit named, or on that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fast_hot, code 1111b: 7.38 pA/rtHz against 5. MP2 alone gives 4.53 pA/rtHz, and three attempts at sizes reached 5.83.
     - high
     - A change of architecture from a written budget (doc/noise_budget.rst): every mirror source degenerated by its own rppd at 0.12 V, core branches at 20 uA with K = 0.5, and a Miller op-amp with NMOS loads at gm/ID 15 and L = 8 um. The budget adds up to 4.35 pA/rtHz and the noise bench reads 4.53 at fast_hot (commit 87004e8).
     - The noise row at every corner, with the device shares in the bench log, and the budget's table of budget against .noise shares.
   * - R2
     - Every corner. The second stage drove a diode (gain about 1.2) and the tail took its gate from the op-amp's own output through a positive loop of gain near one.
     - high
     - M6 drives GATE against a PMOS current source M7. The tail and M7 are copies of one bias diode (VBP) fed from a 1 uA copy of GATE, so a change of VBP moves M6 and M7 alike. A first try with the tail on GATE and M7 on VCAS read a loop gain of -8.7 at 100 Hz (doc/notes/opamp-bias-loop-through-gate.md). The second stage's gain is 32 dB, the bias loop's gain 0.001 to 0.002 at DC and at most 0.25 at any frequency (commit 1195475).
     - The opamp_block bench at codes 0000b and 1111b prints the second stage's gain, the loop's DC gain (51 to 63 dB), unity-gain frequency (1.3 to 2.1 MHz), phase margin and the bias loop's gain. The phase_margin row, and opamp_phase_margin with the op-amp extracted.
   * - R3
     - Every corner. After release the outputs waited at 55 to 70 % of their final current for 1 to 1.5 us, because Cc held VDD in power-down and dragged x below VSS when GATE fell (doc/notes/wake-plateau.md).
     - medium
     - Cc's first plate is switched and held empty in power-down, its second plate holds VDD there, so at release the two halves cancel and x starts near its working level. Wake reads 1.97 us at slow_cold (commit 6158304). Superseded by R15: the plateau was still there at slow_cold, and the split precharge overshot at 1.32 V. The plates are no longer switched, and the start-up clamps x instead.
     - The wake row at every corner, and the 300-sample wake and start-up run at slow_cold (make record-slow-cold, records/README.md).
   * - R4
     - A change to spice/scora.spice that the loop bench's copy does not follow.
     - medium
     - tests/test_loop_netlist.py compares every bench that copies the top (benches/loop.sp, which also serves as the opamp bench of signoff/scora_opamp.toml, and benches/blocks/opamp.sp) with spice/scora.spice apart from its breaks, and checks that a changed node, subcircuit or parameter is seen.
     - make test in CI.
   * - R5
     - fast_hot at 1.08 V and the crossings of transistors against passives.
     - medium
     - The crossings were run again on commit 91f84f4 (make record-crossings). Fast and hot at 1.08 V meets every row run there (noise 4.59 pA/rtHz, pair margin 70 mV, phase margin 67.2 deg). The passive crossings land at +20 % (ss with bcs) and -17 % (ff with wcs) untrimmed, beyond the trim span as F7 says, and stay listed with their figures in records/README.md.
     - records/crossings.toml.
   * - R6
     - A bench with several cases printed the figure of its good case when another case failed its guard or could not be read.
     - high
     - scora.post judges every case of a bench in one call and prints the worst figure only if every case passed, else it exits 1 with the reason. The for-loops are gone from the post lines.
     - tests/test_post_cases.py: one good and one dead case in both orders, garbled traces and guards, and the real post lines of signoff/scora.toml run with each case dead in turn.
   * - R7
     - Two curves with bows of equal size and opposite sign over -20 to 85 C have box drifts of 39.97 and 40.02 ppm/C, so a model row that compares box drifts reads 0.05 ppm/C while the curves differ by 0.42 % of the current. The first model also left out the mirror, whose ratio moves by 0.67 % over the range (doc/notes/model-against-curves.md).
     - medium
     - The model row's figure is the box drift of the difference of the model and circuit curves, at codes 0000b, 1000b and 1111b, the worst printed. The model holds the mirror ratio r(T, code), the op-amp's offset and finite gain, and a DTMOST law fitted on DT1 at each temperature. It reads 1.1 to 2.5 ppm/C over the three corners (commit 2eee567).
     - The model row at every corner, and the planted fault tests/faults/dt2_unit_unconnected.patch, which the row catches at 102 to 113 ppm/C over the three corners (the whole run of commit 404ba4a).
   * - A1
     - ff, -20 C, 1.32 V, code 1111b. With Cc wholly empty at release, x jumped to 0.45 V against 0.23 V and the outputs overshot to 4.06 times their final current (4.44 times with wcs passives). No row bounds it, but the outputs bias the TIA and the laser driver.
     - medium
     - The split precharge of R3. The worst overshoot is 24 % at ff, -20 C, 1.32 V and 23 % at fast_hot, with none at typical, slow_cold, ss at 85 C and tt at -20 C (six corners, commit 6158304). Superseded by R15, which took the precharge out.
     - The wake_overshoot row at every corner (R15).
   * - A2
     - Rejection at 1 MHz is -8 to -13 dB against the 30 dB stretch goal, because GATE is held by a ground-referred output stage above the loop's dominant pole.
     - low
     - None. Three attempts, a 2.4 pF capacitor from VDD to GATE, a halved Miller capacitor and a low-pass to VDD on the mirror's gate line, read -13.8, -8.4 and -11.7 dB with phase margins of 58.8, 42.9 and 24.6 deg at fast_hot (doc/notes/rejection-at-1mhz.md). The goal needs a second stage referred to VDD. The stretch row gates nothing.
     - The psrr bench, and the stretch-rejection row of signoff/pending.
   * - A3
     - The NMOS bias copies carry 3 % less to 17 % more than their diode, so the tail runs at 20 to 22 uA and M7 at 6.7 to 7.2 uA, not the 18 and 6 uA written beside them.
     - low
     - The comments and the budget now give the measured currents. The supply row reads 73 uA at typical with that tail.
     - The supply row at typical and the noise row, which are measured with the real currents.
   * - A4
     - ff, 85 C, 1.32 V, PD high. The VBP copy NV3 had VDD across it with no footer and leaked 11 nA.
     - low
     - A 1 um / 0.13 um footer on pdb under NV3. The power-down current reads 68 nA at fast_hot (commit 6158304).
     - The powerdown_current row at fast_hot.
   * - A5
     - ff, 85 C, 1.08 V, code 1111b: 4.57 pA/rtHz, above the 4.53 of fast_hot. At code 1111b the output base MO0 keeps 7 mV above vdsat at slow_cold, not the 13 mV of code 1000b.
     - low
     - The budget names this crossing and the code of its headroom column. No row is missed.
     - The noise bench at fast_hot_low in records/crossings.toml, and the mirror bench, which prints every source's and cascode's margin at codes 0000b and 1111b.
   * - A6
     - The start-up comment gave a trip of 0.48 to 0.51 V and a release at 65 to 75 %. The trip spans 0.42 to 0.56 V over corners and supplies, and the release 61 to 84 %, inside the plan's 60 to 85 %.
     - low
     - Comment corrected.
     - The core_block bench, which prints ``release_fraction`` at each corner.
   * - A7
     - With trapezoidal integration the current through an ideal output source alternates between steps by 2 to 8 %, and the 1 % band reads 14 us.
     - low
     - Every bench runs with ``method=gear`` from the [spice] options of the configurations.
     - The wake and ramp rows.
   * - C1
     - A dead circuit gives a refused guard, and the post step exits 1, so its row has no value. The fault check does not count a row without a value as a catch, so neither circuit fault was caught by the wake, startup or drift rows they were first aimed at. With the start-up's footer on pd, the circuit also leaves its zero-current state by itself in the wake transient and the 1 us and 100 us ramps (wake 1.45 us and ramp 1.35 us at slow_cold), so none of the benches then showed the start-up at work.
     - medium
     - The ramp bench gains a 2 ms supply ramp, on which only the start-up leaves the zero-current state at slow_cold (0.47 uA at the end without it, 9.72 uA with it). The function bench runs the same ramp beside the power-down release and prints its figure without the guard, because the figure is itself each output's deviation from 10 uA, so a dead or latched circuit fails the row with a figure. Both circuit faults are aimed at function_corners.
     - The faults check of signoff/scora.toml, the startup row at every corner, and tests/test_post.py for the unguarded function figure over several cases.

Review of the built design
--------------------------

The design of commit 4d23380, with the core and the op-amp drawn, was reviewed against its sign-off figures, its layout and its documents (findings R8 to R20). Two of the fixes changed the mirror and the start-up, so the changed blocks were then read by one fresh reviewer who had only the specification, the plan and the changed netlists, and who ran simulations of its own (findings B1 to B7). Where a figure names no run, it comes from the whole run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The core's resistor strings carried 416 Ohm of wiring on R1 (6.4 %) and about 925 Ohm on each R2 string (3.9 %), from single vias and a 300 um detour of vb1. Sign-off extracts capacitance only, so no row saw it.
     - high
     - Via arrays at every head and joint, neighbours of a string joined in Metal1, vb1 straight from R1's last unit to the DT2 drops on a wide Metal3 band. The wiring reads 3.0, 13.9 and 17.9 Ohm, 0.046 to 0.072 % of each string (doc/notes/core-string-wiring.md).
     - make record-core-rc (records/core_rc.toml, scora/wiring.py with tests/test_wiring.py), quoted in records/README.md, and the core_drift row.
   * - R9
     - layout/scora_core.py chose its unit order by a neighbour-swap search and its tracks by a channel router, so the order and the tracks existed only at run time, and the router made R8's detour.
     - medium
     - The unit order (ORDER) and every net's track (TRACKS) are literal tables, which the script checks and stops on.
     - LVS of scora_core (signoff/scora_core.toml), which the drawn order and tracks must pass; the script itself stops on a track that disagrees with its table.
   * - R10
     - Both outer fingers of the op-amp's pair belonged to M2 and both outer fingers of its load to M3.
     - medium
     - One dummy finger held off at each end of the pair and of the load (xmd1 to xmd4 in spice/scora_opamp.spice). The NMOS dummies keep n3 on both sides, because dummies tied to VSS leaked from n3 at fast_hot and moved the drift (doc/notes/opamp-load-dummy-leakage.md).
     - LVS of scora_opamp (signoff/scora_opamp.toml), and doc/layout_scora_opamp.png.
   * - R11
     - VBP, VA and VB crossed between blocks with no wire load. With estimated loads the loop read 66.9 deg against 69.1 deg as netlisted.
     - medium
     - Estimated Metal2 loads, each with its reason, on every net between blocks: GATE, the G lines, PD, PDB, VBP, VA, VB and the new Miller node in spice/scora.spice, and VCAS inside the mirror. The benches that copy the top carry the same loads.
     - The phase_margin and opamp_phase_margin rows, and tests/test_loop_netlist.py, which holds benches/loop.sp, benches/blocks/opamp.sp and benches/core.sp to the top.
   * - R12
     - The core_drift row measured the outputs, and the ratio of output to branch rose by 0.6 to 0.8 % over temperature because MP1 and MP2 were at L 2 um and the outputs at L 1 um, so the drift stretch was met through the mirror.
     - medium
     - Every source on GATE and on the G lines at L 2 um and one density, the start-up replica and the bias copy too. The core bench reads both branch currents through ammeters. With the core's own bow in view, R2a and R2b went to 19 units (doc/notes/mirror-one-length.md).
     - The core_drift row on the branch currents, the core bench's log of the ratio of IOUT0 to branch A (0.027 to 0.035 % over temperature), and the drift and drift_stretch rows.
   * - R13
     - The output cascodes and sources kept 10 to 15 mV above vdsat at 1.08 V, and the compliance edge at slow_cold was 0.809 V, against the 0.9 V that the datasheet gave.
     - high
     - A VCAS diode at the cascodes' length on a resistor that tracks the degeneration and adds the sources' vdsat, the degeneration cut from 0.12 to 0.07 V, and cascodes at gm/ID 24. Every source and cascode keeps 65 to 84 mV at each corner. At 1.08 V and 85 C the best of three attempts keeps 45.1 mV against the 50 mV aimed at (doc/notes/mirror-headroom-at-1v08.md), and that stays in signoff/pending. The compliance edge is set by the sources, so a cascode slip barely moves it (doc/notes/compliance-edge-and-cascode-bias.md).
     - The mirror_headroom row (at least 50 mV at each corner), the compliance_edge row (at least 0.8 V, worst of codes 0000b, 1000b and 1111b), the planted fault tests/faults/cascode_bias_without_degeneration.patch on mirror_headroom, and the compliance bench at 1.08 V and 85 C with ss and with ff in records/crossings.toml.
   * - R14
     - Only the 2 ms supply ramp at slow_cold leaves the zero-current state through the start-up, and it had never run over mismatch.
     - high
     - The 2 ms ramp steps at 1 us with trtol=1, which cuts its run time by about four (doc/notes/ramp-2ms-time-step.md), and make record-startup runs it alone over 300 seeded samples at slow_cold and 100 at fast_hot in the background.
     - records/startup_ramp.txt, written by python3 -m scora.startup_records (tests/test_startup_records.py): 299 of 300 samples at slow_cold and 100 of 100 at fast_hot settle, and seed 194 at slow_cold stopped on a simulator time step, and settles when run again with a finer step (records/README.md).
   * - R15
     - At fast_hot the outputs overshot to 12.46 uA on 10.30 uA, and at slow_cold they waited at 50 to 62 % for 1.1 us.
     - medium
     - The plateau was the op-amp's Miller node x, dragged below M6's threshold through Cc while the start-up pulled GATE. The start-up now clamps x at M6's working level while it acts, and the plate precharge of R3, whose kick scaled with VDD, is gone (doc/notes/wake-plateau.md).
     - The wake_overshoot row (at most 10 %, the overshoot bench behind the guard, tests in tests/test_post.py) and the wake row at every corner.
   * - R16
     - The model's mismatch term read the mean of the four outputs as IOUT0's.
     - medium
     - The sample deck senses IOUT0 alone, and the stand-in gives each output its own error (doc/notes/model-mismatch-mean-of-four.md).
     - tests/test_terms_bench.py::test_mismatch_term_senses_iout0_alone, and the model_mismatch row at typical.
   * - R17
     - The DT2 fault reran the model's 200 mismatch decks at three corners, and CI took 35 to 40 minutes.
     - high
     - The model bench fits and compares the curves alone and carries the model row and the fault. A second bench, model_terms, fits the noise and mismatch terms, with rows of the project's own. The 2 ms ramps step at the ramp's pace (R14).
     - .ci/run prints its wall time, and the model_noise and model_mismatch rows.
   * - R18
     - A model 5 % high in level read 3.9 ppm/C on the model row.
     - medium
     - The model bench prints the largest relative difference of the two curves over codes and temperatures, held by the model_level row at 1 % (doc/notes/model-level-blind-spot.md).
     - The model_level row, and tests/test_model_bench.py::test_level_error_of_five_percent_fails_the_level_row_but_not_the_drift_row.
   * - R19
     - With trim bits 2 and 3 swapped and 9.9 uA untrimmed, the search stood at code 11 (9.801 uA) while code 4 gave 9.999 uA, and the command line asked for codes 7 and 9 after code 8.
     - medium
     - A measured step of the wrong sign or outside 0.5 to 2 nominal steps makes the search measure every code, and the command line names the first candidate from the nominal law after one code, as the bench does (doc/notes/trim-local-nearest-code.md).
     - tests/test_trim.py::test_search_on_a_part_with_bits_2_and_3_swapped, test_cli_walk_on_a_part_with_bits_2_and_3_swapped, test_cli_names_the_first_candidate_after_one_code, and tests/test_trim_bench.py::test_bench_measures_every_code_of_a_part_with_bits_2_and_3_swapped.
   * - R20
     - This table gave superseded sizes for F1, F2, F4 and F8, and F8 and A5 named covers that did not exist or printed nothing of the kind. The datasheet's currents outside the trim span came from hand arithmetic, and netlist comments gave stale currents.
     - medium
     - F1, F2, F4, F8, R3 and A1 name the finding that superseded them, and every cover names a row, test or record that exists. The trim bench ran at the four crossings of transistors against passives (records/README.md), and the datasheet quotes it, with what an integrator does with an end code. The netlist comments give the present sizes and currents.
     - The crossings record of records/crossings.toml on commit 181867f, which the datasheet quotes for the trim search at the passive crossings. The table, the datasheet and the comments themselves are documents, which no test checks.
   * - B1
     - The drawn op-amp no longer matched its changed schematic (M6 at 24.6 um, the plate switch still drawn, no pin for x), so its extraction could not match.
     - high
     - The op-amp was redrawn to the netlist: M6 41 um with ng = 6, M7 20.7 um with ng = 4, three Rz units, both plates on x and a pin x at the left edge.
     - LVS of scora_opamp (signoff/scora_opamp.toml) and every whole-circuit row, which simulates the extracted op-amp.
   * - B2
     - Phase margin at code 1111b with ss transistors and bcs passives at -20 C: 51.4 deg at 1.32 V and 53.1 deg at 1.08 V, and 53.8 deg with ff at -20 C and 1.32 V, under the 55 deg that the specification holds at its corners and the 60 deg of the plan.
     - medium
     - The Miller capacitor went from 10 to 12.2 pF (plates of 64 um), which the reviewer's deck read at 61.0, 62.6 and 63.4 deg at those three cases. The wake at slow_cold went from 1.82 to 1.89 us.
     - The phase_margin and opamp_phase_margin rows at every corner. The crossings with bcs passives put the untrimmed current 20 % high, so the guarded loop bench prints no figure there (B5).
   * - B3
     - ff with wcs passives, -20 C, 1.32 V: the wake overshot by 10.5 %, because the start-up released at 87 % of the final current there and fired three more times, each time lifting x through the clamp.
     - medium
     - The replica resistor went from 350 to 392 kOhm, so the start-up releases at 52 to 76 % of the final current over ss, tt and ff, -20 to 85 C and 1.08 to 1.32 V. The reviewer's deck then read 2.1 % at that case.
     - The core_block bench's ``release_fraction`` and ``va_minus_vb_mv``, and the wake_overshoot row at every corner.
   * - B4
     - At 1.08 V and 85 C the least headroom is 45.1 mV (ff, code 1111b) and 47.0 mV (ss, code 0000b), under the 50 mV aimed at, and the mirror_headroom row reads only the corner's own supply.
     - medium
     - None beyond R13's three attempts. The mirror bench prints ``headroom_1v08_mv`` at every corner, and the figure stays in signoff/pending with its best value.
     - The mirror bench in the whole run, and the mirror-headroom-1v08 row of signoff/pending.
   * - B5
     - ss transistors with bcs passives put code 1000b at 11.98 to 12.06 uA, and ff with wcs at 8.29 uA at 85 C and 1.08 V, where code 1111b reaches only 9.49 uA.
     - medium
     - None inside the specified span (finding F7). The trim search reports these parts out of range, and the datasheet says what to do with them.
     - The trim bench at the four crossings of transistors against passives in records/crossings.toml (records/README.md).
   * - B6
     - On the 1 us supply ramp GATE lags VDD, and the outputs peak at 37.0 uA (ff with wcs, -20 C, 1.32 V), 28.9 uA (typical) and 28.7 uA (slow_cold) for about 0.3 us. No row bounds it, but a laser driver's bias sees it.
     - low
     - None in this design. The datasheet gives the peak, so an integrator can hold the laser driver off until the supply has settled. An output stage whose gate line follows VDD is the next change to the design and would remove the cause.
     - The recorded overshoot of the three supply ramps at the three corners in records/README.md (188 %, 202 % and 60 % on the 1 us ramp at typical, slow_cold and fast_hot, with the core and the op-amp extracted).
   * - B7
     - Netlist comments in the mirror and the start-up still gave the previous sizes and currents.
     - low
     - The comments give the present sizes and currents.
     - None. Comments are not checked by any test; the measured currents they now give come from operating points at the three corners on commit 94db986.

Review of the output-stage plan and of the output stage
-------------------------------------------------------

The plan's output stage was read by one fresh reviewer with the specification, the plan and the design of commit 6c4d8e9, who ran trial circuits of both candidates (findings O1 to O5 and E1). The design built from it, a filtered gate line with a bypass and a timer, trim in the source legs, a per-output enable and a power-on reset, was then read by one more fresh reviewer with only the specification, the plan and the changed netlists of commit c30dd03, who ran decks of its own at the corners, the crossings and over mismatch (findings G1 to G6). The figures in the Fix column come from ``signoff sim`` runs of the named benches with the blocks from their schematics unless a whole run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With the outputs' gate line ideally on VDD the output stack alone caps the rejection at 22.4 to 23.0 dB, because VCAS, the cascode wells and the cascode's gate-drain overlap still carry the ripple to the output.
     - high
     - The budget of every path from VDD to IOUT at 1 MHz, from ideal-bootstrap runs at the three corners, is in doc/notes/output-stage.md. The output cascodes are 72u/0.5u with their wells on their sources, the core cascodes and the VCAS diode have their wells on their sources too, and each output's cascode gates sit on a line of its own, 1.5 MOhm from VCAS into 6.1 pF to VDD, whose resistor is bypassed until the filter's timer has run. The psrr bench reads 36.5 dB at typical, 35.4 dB at slow_cold and 53.3 dB at fast_hot at 1 MHz (commit ccd4eac).
     - The rejection stretch row at every corner, and the trial deck and runs of records/output-stage named in doc/notes/output-stage.md.
   * - O2
     - A filter pole near 10 kHz gives 13 dB, and 330 fF to VSS at the filtered end undoes the filter.
     - high
     - The filter is 410 kOhm into 119 pF of cap_cmim to VDD, a pole of 3.28 kHz at typical, 2.60 kHz at slow_cold and 4.01 kHz at fast_hot (fitted by the model bench). The filter resistor's body and GATEF's wire load are on VDD.
     - The rejection stretch row at every corner, and the model bench's filter fit (scora/model_bench.py, tests/test_model_bench.py).
   * - O3
     - Leakage of the trim devices through a 1 MOhm filter resistor took the drift to 487 ppm/C.
     - high
     - No trim device touches GATEF: each segment is switched in its source leg, between its degeneration resistor and VDD, by a switch scaled to its segment. The output gates' own current through 410 kOhm leaves GATEF 0.22 mV above GATE at fast_hot and 0.09 mV at typical (plain deck at the operating point on commit ca95b52), under the 0.3 mV budget (doc/notes/filter-leakage-and-size.md).
     - The drift row at every corner, which reads 60.0 to 94.9 ppm/C with the filter in, the trim_step_largest and trim_step_smallest rows, and the planted fault segment_switch_wrong_bit.
   * - O4
     - A bypass closed across the filter resistor puts the capacitor inside the loop (44 deg at fast_hot), and opening it at the start-up's release leaves a 24 to 48 % error that decays with the filter.
     - high
     - The outputs sit on GATE through the bypass in power-down and until a transistor timer has run (120 to 200 us after the core starts), while the capacitor charges from GATE through 200 kOhm, so the loop never drives the capacitor directly. The timer counts a copy of the core current, so it starts only once the core runs, and it snaps, joins the capacitor and opens the bypass 25 to 40 ns later (doc/notes/filter-handover.md). Phase margin reads 77.7 to 83.0 deg in operation and 71.8 to 78.1 deg with the bypass closed.
     - The phase_margin row and the bypass_phase_margin row (at least 45 deg) on the loop bench, which runs both filter states; the wake and wake_overshoot rows on a release bench that runs 260 us, past the hand-over; psrr, noise and loop refuse an operating point in the wrong filter state.
   * - O5
     - A VDD-referred op-amp leaves 3.67 pA/rtHz from the core and MP2 alone.
     - high
     - The filter: every share behind GATE is cut above the pole, and the noise bench reads 1.56 to 1.71 pA/rtHz (doc/noise_budget.rst).
     - The noise row at every corner, and the model_noise row, whose model carries the filter.
   * - E1
     - A series PMOS switch drops 28 to 53 mV at 1.08 V, and a cascode off with its source at VDD leaks 22 nA at ff and 85 C.
     - low
     - A steering cascode of the output cascode's size beside each output takes its current to VSS, the two gates switched between the cascode line and VDD, so no switch is in series and the off cascode's source stays near its working level. A disabled output leaks 0.55 nA into 0.6 V at fast_hot. Each output's two cascode gates switch between its own filtered cascode line and VDD (G4).
     - The enable_off, enable_on, enable_others and enable_leakage rows on the enable bench, and the compliance_edge row.
   * - G1
     - Supply ramps of 2 to 7 us: the power-on reset's 1 us differentiator lets go while VDD is still rising, GATE lags VDD, and the outputs peak 12 to 37 % above their final current (2 us at fast_hot 36.8 %, 3 us at typical 20.6 %, 7 us at fast_hot 12.1 %; 10 us and slower stay under 9 %). The 1 us, 100 us and 2 ms ramps of the ramp_overshoot row peak under 1 %.
     - high
     - Not mended here. A longer differentiator (3 and 5 us) was tried and moves the release after a 1 us ramp towards the 5 us of the startup row while it still missed the 7 us ramp at fast_hot (11.1 to 12.0 %), because the NOR's threshold rises with VDD. A VDD level detector with a short delay is the fix. The case stays in signoff/pending.
     - The ramp_overshoot row at the three ramps, and the ramp-overshoot-mid-ramps row of signoff/pending with the figures of plain decks of the ramp bench at 2, 3, 5 and 7 us.
   * - G2
     - Power-down current at fast_hot 300 nA against 200 nA: the leg switches held on with VDD across their gates draw about 0.6 nA/um2 of gate current.
     - high
     - The switches of the core sources and the output bases open in power-down (gate on PD), and the trim select lines are a NAND of each pin with PDB, so every segment switch is off in power-down (126.9 nA at fast_hot). The enable's per-output switching then added about 115 nA of gate current, so its limiters open in power-down and its long devices are 0.15 um wide; the powerdown bench reads 193.8 nA at fast_hot (commit ccd4eac, doc/notes/powerdown-gate-current.md).
     - The powerdown_current row at fast_hot.
   * - G3
     - A disabled output's current is steered to VSS, so the supply current without the delivered outputs reads 85.6 uA at typical with one output disabled and 115.8 uA with all four.
     - medium
     - None in the circuit, since steering keeps the mirror's operating point (E1). The supply row is specified with every output enabled, and the datasheet books a disabled output's 10 uA as supply current.
     - The supply_current row with every output enabled, and the enable bench's idd_disabled_ua, printed at every corner.
   * - G4
     - Every EN edge kicked the shared VCAS by about 108 mV, and the other outputs dipped 11 to 19 % for tens of nanoseconds.
     - medium
     - Each output has its own cascode line, so an edge kicks only its own, and its two cascodes are swapped make-before-break with slow gate swings (doc/notes/enable-crosstalk.md). The other outputs move by 0.056 % at typical, 0.127 % at slow_cold and 0.028 % at fast_hot (enable bench, commit ccd4eac). slow_cold misses the 0.1 % and stays in signoff/pending.
     - The enable_others row at every corner.
   * - G5
     - A trim code changed while running moves GATEF by about 0.4 mV, and IOUT0 takes 42 to 49 us to come within 0.1 %, although the plan says that a trim change does not kick the filter.
     - low
     - Not mended. TRIM is a static pin, and the datasheet asks for 250 us after a code change before a current is read. A TRIM edge that restarts the timer would close the bypass again.
     - The trim-change-kick row of signoff/pending.
   * - G6
     - After the 1 us supply ramp at slow_cold the outputs settle 2.23 us after the ramp ends, over the 2 us that the plan gives for the wake.
     - low
     - None. The plan's 2 us is the wake after PD release, which reads 0.97 to 1.92 us; the startup row gives 5 us after a ramp, and reads 0.93 to 2.21 us.
     - The wake row and the startup row at every corner.
   * - P1
     - After the build: PD high with an output disabled, its cascode gates fell to VSS and it sank 287 uA from its 0.6 V node (fast_hot).
     - high
     - Both gates held at VDD in power-down.
     - powerdown_current row, both EN states.
