SCORA 10 uA current reference
=============================

SCORA is a bandgap current reference macro for IHP SG13G2. It sources four trimmed 10 uA currents from one supply of 1.08 to 1.32 V over -20 to 85 C, into nodes held at 0.6 V, and is meant to bias the receiver TIA and the laser driver of an optical-link transceiver. A PD pin powers it down, and it settles within 1.9 us of release with no overshoot to speak of (the wake and wake_overshoot rows of the whole run below).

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

Unless a row says otherwise, each figure comes from the whole run of `.ci/run` in a fresh clone of commit 7c1cff0 (`signoff run signoff/scora.toml`, whole), in which the core and the op-amp are simulated from their extracted layouts (capacitance only) and the start-up, trim and mirror blocks from their schematics. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The minimum and maximum are over those three corners, and the typical figure is the typical corner's.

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
   * - Output current, untrimmed
     - code 1000b, 27 C, each output
     - 9.754
     - 10.071
     - 10.427
     - uA
     - trim bench
   * - Deviation from 10 uA, untrimmed
     - code 1000b, at the corner's temperature
     - 0.71
     - 0.71
     - 3.59
     - \%
     - function row
   * - Output current, trimmed
     - 27 C, code picked by the trim search
     - 9.960
     - 10.071
     - 10.071
     - uA
     - trimmed_current row
   * - Code picked by the trim search
     - 27 C
     - 0110b
     - 1000b
     - 1001b
     -
     - trim bench
   * - Trim step
     - one LSB, 27 C
     -
     - 0.2
     -
     - uA
     - transfer bench
   * - Temperature drift, box method
     - -20 to 85 C, codes 0000b, 1000b, 1111b
     - 59.4
     - 74.9
     - 95.3
     - ppm/C
     - drift row
   * - Mismatch, sigma over mean
     - typical, code 1000b, untrimmed, 30 samples
     -
     - 0.57
     -
     - \%
     - mismatch row
   * - Output current over mismatch
     - typical, code 1000b, untrimmed, 30 samples
     - 9.909
     -
     - 10.130
     - uA
     - mismatch row
   * - Output noise at 100 kHz
     - code 1111b, IOUT0
     - 3.48
     - 3.99
     - 4.69
     - pA/rtHz
     - noise row
   * - Wake overshoot
     - PD released, peak above the final current
     -
     - 0.015
     - 0.035
     - \%
     - wake_overshoot row
   * - Wake time
     - PD released, to within 1 % of the final current
     - 0.85
     - 1.25
     - 1.88
     - us
     - wake row
   * - Start-up time
     - VDD ramps of 1 us, 100 us and 2 ms, from VDD final to within 1 %
     - 0.38
     - 0.64
     - 1.05
     - us
     - startup row
   * - Loop phase margin
     - codes 0000b and 1111b
     - 68.0
     - 69.8
     - 72.1
     - deg
     - phase_margin row
   * - Output headroom
     - least vds - vdsat of every mirror source and cascode, outputs at 0.6 V, codes 0000b and 1111b
     - 65
     - 81
     - 83
     - mV
     - mirror_headroom row
   * - Output compliance, upper edge
     - IOUT0 within 1 % of its value at 0.6 V, codes 0000b, 1000b, 1111b
     - 0.864
     - 0.9 or more
     - 0.9 or more
     - V
     - compliance_edge row
   * - Supply current, outputs excluded
     - typical only
     -
     - 75.4
     -
     - uA
     - supply_current row
   * - Supply current in power-down
     - PD high, fast_hot only
     -
     -
     - 86
     - nA
     - powerdown_current row
   * - Supply rejection at 1 MHz
     - 20 log10 of (dV/V) / (dI/I), code 1000b
     - -13.5
     - -11.6
     - -10.2
     - dB
     - rejection row (stretch, missed)
   * - Model against the circuit
     - box drift of the difference of the curves, codes 0000b, 1000b, 1111b
     - 1.6
     - 2.2
     - 2.6
     - ppm/C
     - model_drift row

The mismatch figures are the 30 seeded samples of the mismatch row. The 300-sample runs of records/README.md were made on earlier circuits, whose mirror had 0.12 V of degeneration and read 0.49 to 0.53 %, and have not been repeated on this one.

Trim
----

The trim sets the output ratio to 0.85 + 0.02 x code of the 10 uA nominal, so code 1000b asks for 10.1 uA and one step is 0.2 uA (2 %). To trim a part, measure its output current at 27 C at code 1000b, run `python3 -m scora.trim FILE` on the measured currents, and measure each code it names until it prints the code nearest 10 uA. The search and its file format are described in the README. A code of 0000b or 1111b is reported as out of range with the current it reaches, because a part there may lie beyond the trim span.

.. image:: plot_transfer.png

The MSB segment is light against the three lower bits, so the step from 0111b to 1000b is 1.5 % at typical and the step from 1000b to 1001b is 2.1 % (9.924, 10.071 and 10.287 uA, measured by the trim bench in the whole run). The search picks from measured currents, so this does not move the trimmed current.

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

The current bows by 0.6 to 1.0 % over -20 to 85 C with its top near the middle of the range, and the trim does not change its shape (the drift row of the whole run, 59.4 to 95.3 ppm/C). The ratio of output to core branch moves by less than 0.04 % over the range (the core bench of scora_core.toml), so the drift is the core's own.

Noise
-----

.. image:: plot_noise.png

The noise at 100 kHz is set by the op-amp's input pair, the core resistors and DTMOSTs, and the degenerated mirror sources. The budget is in doc/noise_budget.rst.

Wake and start-up
-----------------

.. image:: plot_wake.png

After PD falls, the outputs rise to within 1 % of their final current after 1.25 us at typical, 1.88 us at slow_cold and 0.85 us at fast_hot, with no plateau and an overshoot of at most 0.035 % (slow_cold). The rise takes 0.4 to 1 us from the first current and carries dips of up to 2 uA where the start-up lets go and the loop takes over (the wake plot). While the start-up pulls GATE down it clamps the op-amp's Miller node at its working level, so the loop takes over where the start-up lets go.

.. image:: plot_ramp_slow_cold.png

.. image:: plot_ramp_100us.png

With PD held low, the macro starts as VDD ramps up, for ramps of 1 us to 2 ms, and settles within 1.05 us of VDD reaching its final value (the startup row). While VDD is still near 0, an output held at 0.6 V forward-biases its output PMOS drain junction, and the outputs sink current back into the macro. Hold the outputs' nodes near VSS while VDD is off, or limit that current in the load. On a 1 us ramp GATE lags VDD, and the outputs peak at up to three times their final current for about 0.3 us after VDD arrives (188 % above it at typical, 202 % at slow_cold and 60 % at fast_hot, records/README.md). Hold the laser driver off until the supply has settled. The 100 us and 2 ms ramps stay within 1 % of the final current.

Loop stability
--------------

.. image:: plot_loop.png

The loop is broken at GATE by double injection at codes 0000b and 1111b, with estimated wire loads on every net between blocks. Its phase margin is 68.0 to 72.1 deg over the three corners (the phase_margin row). Its DC gain is 58 to 66 dB and it crosses unity at 1.7 to 2.6 MHz, with the op-amp from its schematic (the opamp_block bench, `signoff sim signoff/scora.toml opamp_block --schematic` at the three corners on commit 181867f).

The plots were made by `make plots` (doc/plots.py) from the benches run on the tree of commit 836c9f7, with the core and the op-amp extracted, and each plot names its commit.

Model
-----

scora/model.py gives the output current against temperature, code, mismatch and noise from the circuit's equations, fitted at each corner from block simulations with the core and the op-amp extracted (README, section The model). In the whole run it agrees with the circuit to 2.2 ppm/C at typical, 2.6 ppm/C at slow_cold and 1.6 ppm/C at fast_hot, as the box drift of the difference of the model and circuit curves at codes 0000b, 1000b and 1111b, against the specification's 30 ppm/C, and its curves lie within 0.09 % of the circuit's. Its noise at 100 kHz and code 1111b lies within 0.3 % of .noise of the whole circuit at every corner. Its mismatch sigma of IOUT0 at typical, 0.531 % from 40 samples of the blocks, lies 7.3 % under the 0.573 % of the whole circuit's 30 samples.

You can use the fitted models for what the benches can't afford. records/model.txt (`make record-model` on commit 5c922f1) gives the current of every code from -20 to 85 C at each corner, and the trim search run on 1000 mismatch samples of each model at 27 C. At each of the three corners every sample trims to within 9.89 to 10.11 uA, no sample needs an end code, and the trimmed current keeps the drift of the untrimmed one (57.5 to 95.5 ppm/C).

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

The start-up, the trim gates and the mirror are simulated from their schematics and are not drawn, so the macro's area and pin placement are not given here.

Not met
-------

The rejection of supply noise at 1 MHz is -10.2 to -13.5 dB over the corners, against the specification's stretch goal of 30 dB. The loop crosses over at 1.7 to 2.6 MHz, so at 1 MHz GATE no longer follows VDD and a supply ripple reaches the outputs amplified. Filter VDD above a few hundred kHz if your block is sensitive to it.

The mirror keeps at least 50 mV above vdsat on every source and cascode at each corner's own supply, but at 1.08 V and 85 C it keeps 45.1 mV (ff) and 47.0 mV (ss). The outputs still stay within 1 % up to 0.835 V there.
