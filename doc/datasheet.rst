SCORA 10 uA current reference
=============================

SCORA is a bandgap current reference macro for IHP SG13G2. It sources four trimmed 10 uA currents from one supply of 1.08 to 1.32 V over -20 to 85 C, into nodes held at 0.6 V, and is meant to bias the receiver TIA and the laser driver of an optical-link transceiver. A PD pin powers it down, and it settles within 2.2 us of release with no overshoot to speak of, and EN pins turn each output off and on (the electrical characteristics below).

How it works
------------

The core is a Banba current-summing reference. Two dynamic-threshold PMOS devices (sg13_lv pmos with gate, drain and n-well tied together) stand in for the diodes, so the core nodes VA and VB sit at only 0.19 to 0.33 V over the corners (the core_block bench, design review finding F1). DT1 is one unit and DT2 is eight units in parallel. The difference of their voltages across R1 sets a PTAT current, and R2a and R2b from VA and VB to VSS add a CTAT current, so each branch carries about 19.9 uA that bows by about 0.8 % over the temperature range at typical. A Miller two-stage op-amp with a PMOS input pair holds VB equal to VA by driving GATE, the gate line of the core sources MP1 and MP2. A replica start-up pulls GATE down until the core carries current and then lets go, and while it acts it clamps the op-amp's Miller node at its working level, so the loop takes over without a plateau.

The four outputs copy the branch current at half its value, each through its own degenerated, cascoded PMOS stack with four trim segments switched in their source legs. Their sources take their gates from GATEF, a low-pass from GATE through 410 kOhm into 119 pF to VDD, and their cascodes from a line of their own, filtered from the cascode bias into 6.1 pF to VDD. Above a few kHz both lines follow VDD, so a supply ripple and every noise source behind GATE are cut before they reach the outputs. In power-down and for 120 to 200 us after release or power-up a bypass holds the outputs on GATE while the filter capacitor charges, so the outputs wake as fast as the loop, and a transistor timer then moves them onto the capacitor with a step of at most 0.3 %. Each output has an enable that steers its current to VSS through a second cascode, and a power-on reset holds the macro in power-down through a supply ramp of about 1 us.

::

              VDD
               |
     +---------+--------------------------------------------------+
     | scora_mirror: MP1 -> VA, MP2 -> VB on GATE; four outputs    |---> IOUT[3:0]
     | on GATEF, each with a cascode and a steering cascode        |
     +----^-------------^--------------^------------^--------------+
          | GATE        | GATEF        | SEL[3:0]   | CAS, STEER
          |        +----+---------+ +--+--------+ +-+------------+
          +------->| scora_filter | | scora_trim|<-- TRIM[3:0]   |
          |        +--------------+ +-----------+ | scora_enable |<-- EN[3:0]
     +----+--------+                              +--------------+
     | scora_opamp |<---- x clamp, GATE pull-down <--- scora_startup <--- PD
     +--^------^---+                                   (power-on reset)
        |VB    |VA
     +--+------+---+
     | scora_core  |  DT1 and R2a on VA, R1 + 8 x DT2 and R2b on VB
     +-------------+
              VSS

Pins
----

=========  =========  ==================================================================
Pin        Direction  Function
=========  =========  ==================================================================
VDD        supply     1.08 to 1.32 V
VSS        supply     ground, also the substrate and the DTMOST n-well
PD         input      power-down, active high, full-swing CMOS
TRIM[3:0]  input      output ratio 0.85 + 0.02 x code, static CMOS levels, TRIM3 the MSB
EN[3:0]    input      output enable, active high, full-swing CMOS, one for each output
IOUT[3:0]  output     10 uA each, sourced into a node held at 0.6 V
=========  =========  ==================================================================

Operating conditions
--------------------

=====================================  ==========  ==========  ==========  ======
Condition                              Minimum     Typical     Maximum     Unit
=====================================  ==========  ==========  ==========  ======
Supply VDD                             1.08        1.2         1.32        V
Temperature                            -20         27          85          C
Output node voltage, 1 % of current    0.3                     0.86        V
=====================================  ==========  ==========  ==========  ======

The output node range is the compliance bench of the whole run, which sweeps the outputs from 0.6 V down to 0.3 V and up to 0.9 V at codes 0000b, 1000b and 1111b. Every output stays within 1 % of its value at 0.6 V down to 0.3 V at every corner. The upper edge is 0.864 V at slow_cold (1.08 V), and at typical and fast_hot the outputs stay within 1 % up to 0.9 V, where the sweep ends. The edge is set by the output source and its degeneration, about VDD - 0.22 V, so at 1.08 V and 85 C it lies at 0.842 V with ff transistors and 0.835 V with ss (the crossing runs of records/README.md).

Electrical characteristics
--------------------------

Unless a row says otherwise, each figure comes from the whole run of `.ci/run` in a fresh clone of commit 0995171 (`signoff run signoff/scora.toml`, whole), in which the core and the op-amp are simulated from their extracted layouts (capacitance only) and the start-up, filter, trim, mirror and enable blocks from their schematics. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The minimum and maximum are over those three corners, and the typical figure is the typical corner's.

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 8 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output current at the code picked
     - 27 C, code picked by the trim search
     - 9.927
     - 10.040
     - 10.040
     - uA
     - trimmed_current row
   * - Deviation from 10 uA, untrimmed
     - code 1000b, at the corner's temperature
     - 0.65
     - 0.65
     - 3.51
     - \%
     - function row
   * - Trim step
     - one code to the next, in % of the current at 1000b, 27 C
     - 1.29
     - 2.0
     - 2.21
     - \%
     - trim_step rows
   * - Temperature drift, box method
     - -20 to 85 C, codes 0000b, 1000b, 1111b
     - 63.0
     - 74.3
     - 95.9
     - ppm/C
     - drift row
   * - Mismatch, sigma over mean
     - typical, code 1000b, untrimmed, 30 samples
     -
     - 0.6
     -
     - \%
     - mismatch row
   * - Output noise at 100 kHz
     - code 1111b, IOUT0
     - 1.35
     - 1.45
     - 1.58
     - pA/rtHz
     - noise row
   * - Supply rejection at 1 MHz
     - 20 log10 of (dV/V) / (dI/I), code 1000b
     - 35.5
     - 36.6
     - 50.1
     - dB
     - rejection row
   * - Wake time
     - PD released, to within 1 % of the final current, hand-over included
     - 0.99
     - 1.40
     - 2.11
     - us
     - wake row
   * - Wake overshoot
     - PD released, peak above the final current
     - 0.08
     - 0.16
     - 0.16
     - \%
     - wake_overshoot row
   * - Start-up time
     - VDD ramps of 1 us, 100 us and 2 ms, from VDD final to within 1 %
     - 0.91
     - 1.49
     - 2.34
     - us
     - startup row
   * - Peak on a supply ramp
     - ramps of 1 us, 100 us and 2 ms, above the final current
     - 0.58
     - 0.71
     - 0.85
     - \%
     - ramp_overshoot row
   * - Loop phase margin
     - codes 0000b and 1111b, filter's timer run out
     - 76.8
     - 79.3
     - 81.6
     - deg
     - phase_margin row
   * - Loop phase margin, bypass closed
     - as after release, until the timer has run
     - 71.7
     - 73.7
     - 77.4
     - deg
     - bypass_phase_margin row
   * - Output headroom
     - least vds - vdsat of every mirror source and cascode, outputs at 0.6 V
     - 66.9
     - 81.5
     - 82.8
     - mV
     - mirror_headroom row
   * - Output compliance, upper edge
     - IOUT0 within 1 % of its value at 0.6 V
     - 0.862
     - 0.9 or more
     - 0.9 or more
     - V
     - compliance_edge row
   * - Enable, off
     - EN falling to the output below 1 % of its current
     - 0.26
     - 0.30
     - 0.40
     - us
     - enable_off row
   * - Enable, on
     - EN rising to the output within 1 % of its final current
     - 0.30
     - 0.33
     - 0.41
     - us
     - enable_on row
   * - Enable, other outputs
     - largest move of the other three while one toggles, after the filter's timer has run
     - 0.028
     - 0.059
     - 0.126
     - \%
     - enable_others row
   * - Disabled output's current
     - into 0.6 V, fast_hot
     -
     -
     - 0.42
     - nA
     - enable_leakage row
   * - Supply current, outputs excluded
     - typical, every output enabled
     -
     - 75.5
     -
     - uA
     - supply_current row
   * - Supply current, outputs disabled
     - all four outputs disabled, core running
     - 110.7
     - 117.2
     - 122.6
     - uA
     - enable bench
   * - Supply current in power-down
     - PD high, fast_hot, EN 1111 and EN 0000, drawn from VDD and from the four output nodes at 0.6 V
     -
     -
     - 174.2
     - nA
     - powerdown_current row

A disabled output's current is steered to VSS at its cascode, so each disabled output adds its 10 uA to the supply current. In power-down both cascodes of a disabled output are off, so it draws no current from its node. The powerdown bench covers EN 1111 and EN 0000, and each output's devices follow its own EN alone.

Supply rejection
----------------

Above the filter's pole (2.6 to 4.0 kHz) the output sources' gates follow VDD, and above about 17 kHz so do the cascodes' gates, so a supply ripple reaches the outputs only through the cascodes' gate-drain overlap. The budget of every path is in doc/notes/output-stage.md.

Enable
------

ENk low turns IOUTk off within 1 us and high turns it back on within 2 us, while the other outputs and the core keep running. The two cascodes of an output are swapped make-before-break with slow gate swings, so the other outputs move by at most 0.126 % (slow_cold), above the 0.1 % aimed at there. This holds once the filter's timer has run. In the first 120 to 200 us after release or power-up the cascode lines sit on VCAS through their bypass, so an EN edge moves the other outputs by more, and the 0.1 % aimed at is missed at every corner. Keep EN static within 0.5 us of a measurement on another output if that matters to you.

Trim
----

The trim sets the output ratio to 0.85 + 0.02 x code of the 10 uA nominal, so code 1000b asks for 10.1 uA and one step is 0.2 uA (2 %). To trim a part, measure its output current at 27 C at code 1000b, run `python3 -m scora.trim FILE` on the measured currents, and measure each code it names until it prints the code nearest 10 uA. The search and its file format are described in the README. A code of 0000b or 1111b is reported as out of range with the current it reaches, because a part there may lie beyond the trim span.

.. image:: plot_transfer.png

Each segment is switched in its source leg, between its degeneration resistor and VDD, by a switch scaled to its segment, and the core sources and the bases have equal switches held on, so the weights hold over temperature. The steps lie between 1.29 % (0111b to 1000b, fast_hot) and 2.21 % (0000b to 0001b, fast_hot) of the current at 1000b (trim_step rows). TRIM is a static input: a code changed while the part runs moves the filtered gate line by about 0.4 mV, and the outputs need up to 50 us to come within 0.1 % of their new current, so allow 250 us after a change before you measure.

Untrimmed, the output at code 1000b stays inside the trim span at the three corners, at 9.75 uA (slow_cold) to 10.43 uA (fast_hot). At the crossings of transistors against passives it does not, because the rppd sheet moves by 10 % against the transistors. The trim bench was run at the four crossings at 27 C (records/README.md):

====================================  ================  ====================  ====================
Crossing, 27 C                        Untrimmed, 1000b  Code picked           Current at that code
====================================  ================  ====================  ====================
ss transistors, bcs passives, 1.08 V  +20.8 %           0000b, out of range   10.168 uA
ss transistors, bcs passives, 1.32 V  +20.9 %           0000b, out of range   10.178 uA
ff transistors, wcs passives, 1.08 V  -16.1 %           1111b, out of range   9.602 uA
ff transistors, wcs passives, 1.32 V  -16.0 %           1111b, out of range   9.613 uA
====================================  ================  ====================  ====================

A part at a crossing is reported out of range with the code at the end of the range, even where the current it reaches lies inside 9.8 to 10.2 uA, because the search cannot tell a part just inside the span from one beyond it. If you get such a part, take the end code that the search names and measure its current: use the part at that code if the current is within your own tolerance, and otherwise set it aside. The trimmed_current row holds at the three corners, where the process and the passives move together.

Output current against temperature
----------------------------------

.. image:: plot_drift.png

The current bows by 0.6 to 1.0 % over -20 to 85 C with its top near the middle of the range, and the trim does not change its shape (drift row, 63.0 to 95.9 ppm/C). The plot shows the circuit before the output stage (its footnote names the commit); the filter's gate current moves the box drift by less than 2 ppm/C.

Noise
-----

.. image:: plot_noise.png

With the filter the noise at 100 kHz is set by the output's own base, its degeneration and its segments, which the filter does not cut, and reads 1.35 to 1.58 pA/rtHz (noise row). The plot shows the circuit before the filter, at 3.5 to 4.7 pA/rtHz, as its footnote says. The budget is in doc/noise_budget.rst.

Wake and start-up
-----------------

.. image:: plot_wake.png

After PD falls, the outputs rise to within 1 % of their final current after 1.40 us at typical, 2.11 us at slow_cold and 0.99 us at fast_hot, with an overshoot of at most 0.16 % (wake and wake_overshoot rows). Until the filter's timer has run, 120 to 200 us after release, the outputs sit on GATE, and the hand-over onto the filter capacitor moves them by at most 0.3 %. The plot shows the circuit before the output stage.

With PD held low, the macro starts as VDD ramps up, and settles within 2.34 us of VDD reaching its final value on ramps of 1 us, 100 us and 2 ms, with peaks of at most 0.85 % above the final current (startup and ramp_overshoot rows). A power-on reset holds the macro in power-down during a ramp of about 1 us, so GATE never lags VDD there. Ramps of 2 to 7 us are too slow for the reset and too fast for the loop, and the outputs then peak 12 to 37 % above their final current while VDD arrives (plain decks of the ramp bench on ca95b52). Hold the laser driver off until the supply has settled if your supply ramps in that range. While VDD is still near 0, an output held at 0.6 V forward-biases its output PMOS drain junction, so hold the outputs' nodes near VSS while VDD is off, or limit that current in the load. The ramp plots show the circuit before the output stage.

Loop stability
--------------

.. image:: plot_loop.png

The loop is broken at GATE by double injection at codes 0000b and 1111b, with estimated wire loads on every net between blocks. Its phase margin is 76.8 to 81.6 deg with the filter's timer run out, and 71.7 to 77.4 deg with the bypass closed, as after release (phase_margin and bypass_phase_margin rows). The plot shows the circuit before the output stage.

The plots were made by `make plots` (doc/plots.py) from the benches run on the tree of commit 836c9f7, with the core and the op-amp extracted, and each plot names its commit. They were not made again for the output stage: `make plots` stopped on a missing noise trace at slow_cold before the operating-point fallback of commit 11f8e89, and was not rerun. doc/plots.py can now also draw the rejection curve, the enable transient and the trim steps.

Model
-----

scora/model.py gives the output current against temperature, code, enables, mismatch and noise from the circuit's equations, fitted at each corner from block simulations (README, section The model). Its noise term carries the filter's pole and the filter's own resistor and switches. In the whole run it agrees with the circuit to 3.2 to 5.2 ppm/C as the box drift of the difference of the model and circuit curves at codes 0000b, 1000b and 1111b, against the specification's 30 ppm/C, its curves lie within 0.17 % of the circuit's, its noise at 100 kHz lies within 0.23 % of .noise of the whole circuit, and its mismatch sigma of IOUT0 at typical lies 14.2 % from the circuit's 30 samples. That figure read 10.6 % and 11.9 % in the whole runs of commits 11f8e89 and adfa4af. Across the three runs the circuit changed only in the enable's power-down devices, which are off while the samples run, and the model benches' op-amp sweeps gained iterations, so the move is read as sampling spread, not checked further: 30 samples leave a sigma uncertain by about 13 %.

You can use the fitted models for what the benches can't afford. records/model.txt (`make record-model` on commit 5c922f1, before the output stage, not rerun) gives the current of every code from -20 to 85 C at each corner, and the trim search run on 1000 mismatch samples of each model at 27 C. At each of the three corners every sample trims to within 9.89 to 10.11 uA, no sample needs an end code, and the trimmed current keeps the drift of the untrimmed one (57.5 to 95.5 ppm/C).

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 12 70 18

   * - Block
     - Contents
     - Size
   * - Core
     - 5 x 5 DTMOST array with DT1 at its centre, DT2 around it and 16 dummies, in one n-well tied to VSS, and a row of rppd units with R2a and R2b on a common centroid about R1 and a dummy at each end
     - 229 x 74.5 um (make layout, commit 5c922f1)
   * - Op-amp
     - interleaved input pair in its own n-well, interleaved loads, an end dummy held off at each side of both, the second stage below the supply-well devices, and the Miller capacitor as two cap_cmim plates, both between x and zc
     - 151 x 95.7 um (make layout, commit 5c922f1)

.. image:: layout_scora_core.png

.. image:: layout_scora_opamp.png

The start-up, the filter, the trim buffers, the enable and the mirror are simulated from their schematics and are not drawn, so the macro's area and pin placement are not given here. The filter capacitor alone is 119 pF, about 80,000 um2 of cap_cmim, which must be drawn over other blocks to fit a macro of 0.1 mm2.

Not met
-------

The enable moves the other outputs by 0.126 % at slow_cold against the 0.1 % aimed at. The wake takes 2.11 us at slow_cold against the 2 us aimed at (the specification's 5 us is met). Supply ramps of 2 to 7 us make the outputs peak 12 to 37 % above their final current. A trim code changed while running needs up to 50 us to settle. A disabled output passes up to 2.1 uA for at most 47 ns after PD release, and up to 2.9 uA until at most 350 ns after a 1 us supply ramp has settled (enable_hold bench, schematic, circuit of commit 69c14aa; slow_cold again on commit 0deae57 with the same figures), where it should stay under 1 % of 10 uA. At 1.08 V and 85 C the mirror keeps only 41.1 mV above vdsat (slow_cold process) against the 50 mV aimed at, while the outputs stay within 1 % up to 0.86 V. Each item is listed with its reason in signoff/pending.
