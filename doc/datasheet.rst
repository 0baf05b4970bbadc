SCORA 10 uA current reference
=============================

SCORA is a bandgap current reference macro for IHP SG13G2. It sources four trimmed 10 uA currents from one supply of 1.08 to 1.32 V over -20 to 85 C, into nodes held at 0.6 V, and is meant to bias the receiver TIA and the laser driver of an optical-link transceiver. A PD pin powers it down, and it settles within 2 us of release (the wake row of the whole run below).

How it works
------------

The core is a Banba current-summing reference. Two dynamic-threshold PMOS devices (sg13_lv pmos with gate, drain and n-well tied together) stand in for the diodes, so the core nodes VA and VB sit at only 0.19 to 0.33 V over the corners (the core_block bench, design review finding F1). DT1 is one unit and DT2 is eight units in parallel. The difference of their voltages across R1 sets a PTAT current, and R2a and R2b from VA and VB to VSS add a CTAT current, so each branch carries about 20.4 uA that bows by about 1 % over the temperature range at typical (the core sweep of the model bench in the whole run below). A Miller two-stage op-amp with a PMOS input pair holds VB equal to VA by driving GATE, the common gate of the PMOS mirror. The mirror copies the branch current to the four outputs at half its value, each output through its own degenerated, cascoded PMOS stack with four trim segments. A replica start-up pulls GATE down until the core carries current and then lets go.

::

              VDD
               |
     +---------+-----------------------------------------+
     | scora_mirror: MP1 -> VA, MP2 -> VB, four outputs   |---> IOUT[3:0]
     +----^--------------^---------------^---------------+
          | GATE         | VBP           | G[3:0]
     +----+--------+     |        +------+-------+
     | scora_opamp |<----+        | scora_trim   |<--- TRIM[3:0]
     +--^------^---+              +--------------+
        |VB    |VA          GATE <--- scora_startup <--- PD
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
IOUT[3:0]  output     10 uA each, sourced into a node held at 0.6 V
=========  =========  ==================================================================

Operating conditions
--------------------

=====================================  ==========  ==========  ==========  ======
Condition                              Minimum     Typical     Maximum     Unit
=====================================  ==========  ==========  ==========  ======
Supply VDD                             1.08        1.2         1.32        V
Temperature                            -20         27          85          C
Output node voltage, 1 % of current    0.3                     0.9         V
=====================================  ==========  ==========  ==========  ======

The output node range is the compliance bench's sweep at each corner (`signoff sim signoff/scora.toml compliance` on the tree of commit 2eee567). Every output stays within 1 % of its value at 0.6 V from 0.3 to 0.9 V at typical, slow_cold and fast_hot, and the sweep goes no wider.

Electrical characteristics
--------------------------

Unless a row says otherwise, each figure comes from the whole run of `.ci/run` in a fresh clone of commit 404ba4a (`signoff run signoff/scora.toml`, whole), in which the core and the op-amp are simulated from their extracted layouts (capacitance only) and the start-up, trim and mirror blocks from their schematics. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The minimum and maximum are over those three corners, and the typical figure is the typical corner's.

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
     - 9.779
     - 10.060
     - 10.375
     - uA
     - trim bench
   * - Deviation from 10 uA, untrimmed
     - code 1000b, at the corner's temperature
     - 0.60
     - 0.60
     - 2.99
     - \%
     - function row
   * - Output current, trimmed
     - 27 C, code picked by the trim search
     - 9.980
     - 10.060
     - 10.060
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
     - 69.1
     - 74.3
     - 97.8
     - ppm/C
     - drift row
   * - Mismatch, sigma over mean
     - typical, code 1000b, untrimmed
     -
     - 0.53
     -
     - \%
     - 300-sample run
   * - Output current over mismatch
     - typical, code 1000b, untrimmed, 300 samples
     - 9.906
     - 10.043
     - 10.226
     - uA
     - 300-sample run
   * - Output noise at 100 kHz
     - code 1111b, IOUT0
     - 3.28
     - 3.82
     - 4.54
     - pA/rtHz
     - noise row
   * - Wake time
     - PD released, to within 1 % of the final current
     - 0.45
     - 1.03
     - 1.98
     - us
     - wake row
   * - Start-up time
     - VDD ramps of 1 us, 100 us and 2 ms, from VDD final to within 1 %
     - 0.60
     - 0.80
     - 1.21
     - us
     - startup row
   * - Loop phase margin
     - codes 0000b and 1111b
     - 68.2
     - 73.3
     - 80.1
     - deg
     - phase_margin row
   * - Supply current, outputs excluded
     - typical only
     -
     - 72.8
     -
     - uA
     - supply_current row
   * - Supply current in power-down
     - PD high, fast_hot only
     -
     -
     - 68
     - nA
     - powerdown_current row
   * - Supply rejection at 1 MHz
     - 20 log10 of (dV/V) / (dI/I), code 1000b
     - -12.9
     - -10.7
     - -8.8
     - dB
     - rejection row (stretch, missed)
   * - Model against the circuit
     - box drift of the difference of the curves, codes 0000b, 1000b, 1111b
     - 1.1
     - 1.9
     - 2.5
     - ppm/C
     - model_drift row

The 300-sample run is `make record-mismatch` on the tree of commit 2eee567, with the same circuit and the core and the op-amp extracted (records/README.md). The 30 samples of the mismatch row in the whole run read 0.45 %.

Trim
----

The trim sets the output ratio to 0.85 + 0.02 x code of the 10 uA nominal, so code 1000b asks for 10.1 uA and one step is 0.2 uA (2 %). To trim a part, measure its output current at 27 C at code 1000b, run `python3 -m scora.trim FILE` on the measured currents, and measure each code it names until it prints the code nearest 10 uA. The search and its file format are described in the README. A code of 0000b or 1111b is reported as out of range with the current it reaches, because a part there may lie beyond the trim span.

.. image:: plot_transfer.png

The MSB segment is about 1.5 % light against the three lower bits (7.88 LSB in the mirror ratios that the model bench fits at typical), so the step from 0111b to 1000b is 1.6 % at typical and the step from 1000b to 1001b is 2.1 % (9.905, 10.060 and 10.273 uA, measured by the trim bench in the whole run). The search picks from measured currents, so this does not move the trimmed current.

Untrimmed, the output at code 1000b stays inside the trim span at the three corners, at 9.78 uA (slow_cold) to 10.37 uA (fast_hot). At the crossings of transistors against passives it does not. With ss transistors against bcs passives the untrimmed current is 20 % high and with ff transistors against wcs passives it is 17 % low, both at 27 C (the crossing run of commit 91f84f4 in records/README.md), beyond the span of plus or minus 15 %. By the nominal trim law, code 0000b would bring the first to about 10.24 uA and code 1111b the second to about 9.5 uA, both outside 2 % of 10 uA, and the trim search reports either as out of range. The current trim search has not been run at the crossings.

Output current against temperature
----------------------------------

.. image:: plot_drift.png

The current bows by 0.7 to 1.0 % over -20 to 85 C with its peak near 30 C, and the trim does not change its shape (the drift row of the whole run, 69 to 98 ppm/C).

Noise
-----

.. image:: plot_noise.png

The noise at 100 kHz is set by the op-amp's input pair, the core resistors and DTMOSTs, and the degenerated mirror sources. The budget is in doc/noise_budget.rst.

Wake and start-up
-----------------

.. image:: plot_wake.png

After PD falls, every output is within 1 % of its final current after at most 1.98 us (slow_cold).

.. image:: plot_ramp_slow_cold.png

.. image:: plot_ramp_100us.png

With PD held low, the macro starts as VDD ramps up, for ramps of 1 us to 2 ms. While VDD is still near 0, an output held at 0.6 V forward-biases its output PMOS drain junction, and the outputs sink current back into the macro (about 47 uA each at typical in the plots' run). Hold the outputs' nodes near VSS while VDD is off, or limit that current in the load. At slow_cold the 1 us ramp overshoots to about 18 uA before settling.

Loop stability
--------------

.. image:: plot_loop.png

The loop is broken at GATE by double injection at codes 0000b and 1111b. Its DC gain is 51 to 63 dB and it crosses unity at 1.3 to 2.1 MHz (the opamp_block bench on commit 1195475, as the design review gives under finding R2).

The plots were made by `make plots` (doc/plots.py) from the benches run on commit 22e16e0, with the core and the op-amp extracted, and each plot names its commit.

Model
-----

scora/model.py gives the output current against temperature, code, mismatch and noise from the circuit's equations, fitted at each corner from block simulations with the core and the op-amp extracted (README, section The model). In the whole run it agrees with the circuit to 1.9 ppm/C at typical, 2.5 ppm/C at slow_cold and 1.1 ppm/C at fast_hot, as the box drift of the difference of the model and circuit curves at codes 0000b, 1000b and 1111b, against the specification's 30 ppm/C. Its noise at 100 kHz and code 1111b lies within 1.4 % of .noise of the whole circuit at every corner. Its mismatch sigma at typical, 0.459 % from 100 samples of the blocks, lies 2 % above the mismatch row's 30 samples and 13 % below the 300-sample run.

You can use the fitted models for what the benches can't afford. records/model.txt (`make record-model` on commit 5f4d54a) gives the current of every code from -20 to 85 C at each corner, and the trim search run on 1000 mismatch samples of each model at 27 C. At each of the three corners every sample trims to within 9.89 to 10.12 uA, no sample needs an end code, and the trimmed current keeps the drift of the untrimmed one (67.6 to 98.9 ppm/C).

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 12 70 18

   * - Block
     - Contents
     - Size
   * - Core
     - 5 x 5 DTMOST array with DT1 at its centre, DT2 around it and 16 dummies, in one n-well tied to VSS, and a row of rppd units with R2a and R2b on a common centroid
     - 220 x 71 um (make layout)
   * - Op-amp
     - interleaved input pair in its own n-well, interleaved loads, an end dummy held off at each side of both, the second stage below the supply-well devices, and the Miller capacitor as two cap_cmim plates, both between x and zc
     - 146 x 90 um (make layout, commit 992d6a0)

.. image:: layout_scora_core.png

.. image:: layout_scora_opamp.png

The start-up, the trim gates and the mirror are simulated from their schematics and are not drawn, so the macro's area and pin placement are not given here.

Not met
-------

The rejection of supply noise at 1 MHz is -8.8 to -12.9 dB over the corners, against the specification's stretch goal of 30 dB. The loop crosses over at 1.3 to 2.1 MHz, so at 1 MHz GATE no longer follows VDD and a supply ripple reaches the outputs amplified. Filter VDD above a few hundred kHz if your block is sensitive to it.
