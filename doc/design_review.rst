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
     - Ratio 1:8 and a DTMOST unit of 70 um / 0.5 um, so VA is 0.27 V at typical, 0.194 V at fast_hot and 0.332 V at slow_cold, and DT2 keeps 4.0 kT/q at fast_hot (core_block and opamp_block benches on the tree of commit 5910a09).
     - The drift row at every corner, the model row at every corner, and the core_block bench, which prints ``vdt2_over_vt``.
   * - F2
     - fast_hot at code 1111b with K = 2 and 5 uA branches gives 5.0 to 5.8 pA/rtHz, because a source at VB reaches the output with a gain of about 1.6.
     - high
     - Branches of 10 uA with K = 1, and an op-amp input pair sized for low noise.
     - The noise row at every corner, at codes 1000b and 1111b, with each device's share of the noise power printed to the bench log.
   * - F3
     - A dead or stuck circuit (start-up enable on the wrong phase, op-amp inputs swapped) settles inside a 1 % band around its own wrong current and passes the settling rows.
     - high
     - Every bench prints its figure only if every output ends within 10 uA r(code) +-15 %. The function bench starts from power-down release, the powerdown bench from a working circuit.
     - The guard tests in tests/test_post.py (a dead output, a stuck one at 3 uA, a good one at code 1000b). The planted faults tests/faults/opamp_inputs_swapped.patch and tests/faults/startup_enable_phase.patch, both caught by the function_corners row (finding C1).
   * - F4
     - ss, -20 C, 1.08 V. A release at 30 % of the nominal current leaves VB - VA at -0.6 mV, which a 1 mV op-amp offset can overturn.
     - high
     - A replica of the branch current (a GATE copy at a fifth of the current) releases the pull-down at 59 to 79 % of nominal (core_block bench on the tree of commit 5910a09). VCAS is held at VSS in power-down so the cascodes conduct as soon as GATE falls.
     - The core_block bench sweeps GATE with the loop broken and prints ``release_fraction`` and ``va_minus_vb_mv`` (20.6 mV at slow_cold, release at 59 %, on the tree of commit 5910a09). The recorded run of records/slow_cold_mismatch.toml on commit 45a0d44 held wake (3.45 to 4.07 us) and supply-ramp start-up (at most 2.05 us) in every one of 30 mismatch samples at slow_cold, with no sample stuck at a low current.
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
     - Every matched source is one instance with ng fingers (the 10 uA sources are 22.8 um / 2 um with ng = 4, each DTMOST unit 70 um / 0.5 um with ng = 14). No m is used on a matched device or on a subcircuit of the project.
     - The mismatch row in CI (30 seeded samples). A 300-sample run on commit 45a0d44 (records/README.md) read a sigma of 0.98 % of the mean, with every sample inside the guard.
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
     - Cc's first plate is switched and held empty in power-down, its second plate holds VDD there, so at release the two halves cancel and x starts near its working level. Wake reads 1.97 us at slow_cold (commit 6158304).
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
     - The split precharge of R3. The worst overshoot is 24 % at ff, -20 C, 1.32 V and 23 % at fast_hot, with none at typical, slow_cold, ss at 85 C and tt at -20 C (six corners, commit 6158304).
     - The wake bench prints ``overshoot_pct``, which no row reads.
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
     - The crossing runs of records/crossings.toml.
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
