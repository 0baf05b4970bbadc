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
     - The guard tests in tests/test_post.py (a dead output, a stuck one at 3 uA, a good one at code 1000b). The planted faults that swap the start-up enable and the op-amp inputs come with the fault work and are not built yet.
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
