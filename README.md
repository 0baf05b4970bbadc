# SCORA

SCORA is a 10 uA bandgap current reference macro for an optical-link transceiver on IHP SG13G2. It biases the receiver TIA and the laser driver from one supply of 1.08 to 1.32 V over -20 to 85 C, and sources four trimmed, cascoded 10 uA currents into nodes held at 0.6 V. The core is a Banba current-summing reference in which dynamic-threshold PMOS devices (an sg13_lv pmos with gate, drain and n-well tied together) replace the diodes, so the core nodes sit at 0.19 to 0.33 V (the core_block bench over the corners, design review finding F1). Each core branch carries 20 uA and the outputs mirror it at half that (K = 0.5). Every PMOS source of the mirror sits at L 2 um on its own rppd degeneration resistor of 0.07 V, which sets the ratios, keeps the ratio flat over temperature and keeps the output noise below 5 pA/rtHz. A cascode bias that tracks the stack keeps the outputs within 1 % up to at least 0.86 V at 1.08 V. A Miller two-stage op-amp holds the two core nodes equal by driving GATE, the gate line of the core sources MP1 and MP2. The outputs take their gates from GATEF, a low-pass from GATE with its 119 pF capacitor to VDD and its pole at 2.6 to 4.0 kHz, so above the pole the output sources follow VDD and every noise source behind GATE is cut. During power-down and for 120 to 200 us after release or power-up a bypass holds the outputs on GATE, while the capacitor charges from GATE behind 200 kOhm, and a transistor timer then moves the outputs onto it. A replica start-up brings the loop out of its zero-current state while it clamps the op-amp's Miller node, so the outputs wake without a plateau or an overshoot, and a power-on reset holds the macro down through a fast supply ramp. A 4-bit pin trim switches each output's segments in their source legs and sets the output ratio to 0.85 + 0.02 * code, a PD pin powers the macro down, and each output has an enable EN that steers its current to VSS at the cascode level.

Every device is an sg13_lv MOS, an rppd resistor or a cmim capacitor of the kit. The circuit is hand-written SPICE under `spice/`, one block a file, sized from gm/ID tables generated in `gmid/`. The core and the op-amp are drawn by one gdstk script each under `layout/`, and every whole-circuit row simulates both as extracted layouts. The datasheet for the integrator is doc/datasheet.rst.

The project is signed off by `signoff`, a tool that the project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off.

## Block diagram

```
          VDD
           |
   +-------+----------------------------------------------------------------+
   |  scora_mirror: degenerated, cascoded PMOS bank, every leg on a switch     |
   |   MP1 -> VA   MP2 -> VB   (on GATE)                                      |
   |   4 x (base 85 units + segments 2/4/8/16 switched in their source legs,  |
   |        on GATEF) -> cascode and steering cascode ------------------------+--> IOUT[3:0]
   |   bias copy of GATE -> VCAS diode and VBP diode                          |
   +---^--------^----------^-------------^----------------^------------------+
       |GATE    |GATEF     |VBP          |SEL[3:0]        |CAS[3:0], STEER[3:0]
       |   +----+--------+ |      +------+---------+  +---+-------------+
       |   | scora_filter| |      | scora_trim     |  | scora_enable    |<-- EN[3:0]
       +---+ 410k, 119pF | |      | NAND of TRIM   |  | gate switches   |
       |   | bypass,     | |      | and PDB        |  | VCAS or VDD     |
       |   | timer       | |      +------^---------+  +-----------------+
       |   +-------------+ |             |TRIM[3:0]
   +---+---------v-+       |
   | scora_opamp   |<------+                          +----------------------+
   | VB(+) VA(-)   |                GATE <------------+ scora_startup        |
   | tail and M7   |                                  | replica, pull-down,  |
   | on VBP        |<---------------------------------+ x clamp, PD buffer   |<-- PD
   +---^-----^-----+                 x                | with power-on reset  |
       |VB   |VA                                      +----------------------+
   +---+-----+-----+
   | scora_core    |
   | DT1 | R2a     |
   | R1+8xDT2|R2b  |
   +---------------+
          VSS
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | power-down, active high, full-swing CMOS |
| TRIM[3:0] | input | output ratio 0.85 + 0.02 * code, full-swing CMOS, static while the outputs are used |
| EN[3:0] | input | output enable, active high, full-swing CMOS; IOUTk is off below 1 % within 1 us of ENk falling and back within 1 % within 2 us of ENk rising |
| IOUT[3:0] | output | 10 uA sourced into a node at 0.6 V |

## Results

The table below gives the figures of the whole run `signoff run signoff/scora.toml`, made by .ci/run in a fresh clone of commit 0995171 on 2026-12-26, read from its run folders. Every whole-circuit row simulates the core and the op-amp from their extracted layouts (capacitance only) and the start-up, filter, trim, mirror and enable blocks from their schematics, which signoff reports as "on the schematic". The rows after model_drift are the project's own. Its spec section ended OPEN, with enable_others the one row missed and listed in signoff/pending; the fault section and the CI wall time are in the closing lines of .ci/run's output.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, function_corners | at most 5 and 15 % | 0.65 | 3.24 | 3.51 | met |
| drift | at most 200 ppm/C | 74.3 | 63.0 | 95.9 | met, stretch of 100 met |
| trimmed_current | 9.8 to 10.2 uA at 27 C | 10.040 (1000b) | 9.927 (1001b) | 10.031 (0110b) | met |
| mismatch | sigma/mean at most 3 % | about 0.6 (30 samples) | | | met |
| noise | at most 5 pA/rtHz (3.0 aimed) | 1.45 | 1.35 | 1.58 | met, aim met |
| wake | at most 5 us (2 us aimed) | 1.40 | 2.11 | 0.99 | met, aim missed at slow_cold |
| startup | at most 5 us | 1.49 | 2.34 | 0.91 | met |
| phase_margin | at least 55 deg (60 aimed) | 79.3 | 81.6 | 76.8 | met |
| supply_current | at most 80 uA | 75.5 | | | met |
| powerdown_current | at most 200 nA, EN 1111 and 0000, output nodes counted | | | 174.2 | met |
| rejection (stretch) | at least 30 dB | 36.6 | 35.5 | 50.1 | met |
| model_drift | at most 30 ppm/C | 4.8 | 5.2 | 3.2 | met |
| wake_overshoot | at most 10 % | 0.16 | 0.08 | 0.15 | met |
| ramp_overshoot | at most 10 % | 0.71 | 0.58 | 0.85 | met |
| bypass_phase_margin | at least 45 deg | 73.7 | 77.4 | 71.7 | met |
| mirror_headroom | at least 50 mV | 81.5 | 82.8 | 66.9 | met |
| compliance_edge | at least 0.8 V | 0.9 | 0.862 | 0.9 | met |
| model_level | at most 1 % | 0.16 | 0.14 | 0.17 | met |
| model_noise | at most 20 % | 0.17 | 0.23 | 0.14 | met |
| model_mismatch | at most 20 % | 14.2 | | | met |
| enable_off | at most 1 us | 0.30 | 0.40 | 0.26 | met |
| enable_on | at most 2 us | 0.33 | 0.41 | 0.30 | met |
| enable_others | at most 0.1 % | 0.059 | 0.126 | 0.028 | missed at slow_cold, in signoff/pending |
| enable_leakage | at most 1 nA | | | 0.42 | met |
| trim_step_largest | at most 3 % | 2.15 | 2.10 | 2.21 | met |
| trim_step_smallest | at least 1 % | 1.47 | 1.58 | 1.29 | met |

The supply current with all four outputs disabled and the core running is 117.2 uA at typical, 110.7 uA at slow_cold and 122.6 uA at fast_hot, because a disabled output's 10 uA is steered to VSS. The headroom at 1.08 V reads 41.1 mV at slow_cold. Several benches reach their operating point only through ngspice's transient fallback, which runs past the filter's timer (doc/notes/operating-point-timer-latch.md), and signoff notes each of them.

Open items are in signoff/pending: the enable's crosstalk at slow_cold, the wake at slow_cold against the 2 us aimed at, the headroom at 1.08 V, supply ramps of 2 to 7 us, a trim change while running, the spike of a disabled output at PD release and after a fast supply ramp, and the swapped op-amp fault, whose faulted run did not finish within signoff's time-out. The fresh-clone CI run of commit 0995171 ended SIGNOFF OPEN (exit 0), with every item that failed listed in signoff/pending, and took 109 min 5 s on 8 cores against the 25 minutes aimed at: 56 min for the spec section and 50 min for the planted faults, 30 minutes of them the swapped op-amp fault running into its time-out.

## Layout

The core and the op-amp are drawn by `layout/scora_core.py` and `layout/scora_opamp.py`, which place and wire the kit's PCells (made one at a time by `layout/pcell.py` under `$PYTHON_EXE`) and write build/gds. The core holds DT1 at the centre of a 5 x 5 array of DTMOST units, with DT2 around it and a ring of 16 dummies in one n-well tied to VSS, and its rppd units in one row with R2a and R2b in pairs, the right half mirroring the left about R1 with the two strings swapped, and a dummy at each end. The unit order and the track of every net are tables at the top of the script. Every head has a Metal1 pad with via arrays, neighbours of one string are joined in Metal1, and vb1 runs on a wide Metal3 band straight from the last R1 unit to the DT2 drops, so the wiring in series with each string stays under 0.1 % of it (records/README.md). The op-amp has its input pair interleaved in its own n-well, its loads interleaved, one dummy finger held off at each end of the pair and of the load, and the Miller capacitor as two cap_cmim plates whose top plates are joined in TopMetal1 on x. The second stage and its switches sit in the NMOS row beside the load, under the tail source, M7 and the power-down pull-up in their own n-well, and x runs on Metal2 along the NMOS row to a pin at the block's left edge, where the start-up reaches it. Each block has its own configuration of kind analog (signoff/scora_core.toml, signoff/scora_opamp.toml), which requires zero DRC errors, an LVS match and its drawn row on the extracted netlist.

| Core | Op-amp |
|---|---|
| ![scora_core](doc/layout_scora_core.png) | ![scora_opamp](doc/layout_scora_opamp.png) |

The DRC that `signoff run` applies to every drawn block is the kit's full KLayout deck, which holds the latch-up rule LU.b and the wide-metal spacing rules, so the project keeps no second script for them.

## Using it

You need the tools of this machine: ngspice 45, make, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT`, a Python with KLayout's module in `$PYTHON_EXE` (the kit's PCells need it), and the project's sign-off command `signoff`. `signoff` is a tool that the project needs and does not contain. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

These commands do all the set-up on a fresh machine (each installs the Python packages in `requirements.txt` first):

| Command | What it does |
|---|---|
| `make test` | the unit tests of the measurement, trim-search and model code (`python3 -m pytest -q tests`) |
| `make layout` | draws both blocks into build/gds |
| `make signoff` | the main job: draws the layouts, then `signoff run signoff/scora.toml`, every bench at the typical, slow_cold and fast_hot corners, the 30-sample mismatch run and the planted faults |
| `make pictures` | draws doc/layout_*.png from the GDS |
| `make record-mismatch` | the 300-sample mismatch run at typical, outside CI |
| `make record-slow-cold` | wake and supply-ramp start-up over 300 mismatch samples at slow_cold, outside CI |
| `make record-startup` | the 2 ms supply ramp alone over 300 mismatch samples at slow_cold and 100 at fast_hot, in the background, written to records/startup_ramp.txt |
| `make record-crossings` | the shortest benches at the crossings of the specification's ranges, outside CI |
| `make record-model` | both model benches at the three corners, the mismatch term at each, then the trim range against temperature and the trimmed current over 1000 mismatch samples of the model, written to records/model.txt |
| `make record-core-rc` | the core extracted with wire resistance, and the wiring of each resistor string, outside CI |
| `make plots` | the datasheet's benches at the three corners, then doc/plot_*.png by doc/plots.py |

While designing, `signoff sim signoff/scora.toml BENCH --corner typical` runs one bench at one corner, and `make block BENCH=core_block` runs one bench at all three corners. `make gmid` regenerates the gm/ID tables. CI runs `.ci/run`, which runs `make test`, then `make layout`, then `signoff run` on every configuration in `signoff/` (the two drawn blocks beside the whole circuit), then prints `signoff/pending` and its own wall time.

## Benches

Every bench is a plain ngspice deck under `benches/` except the trim search and the two model benches, which are Python command benches (`scora/trim_bench.py`, `scora/model_bench.py`, `scora/terms_bench.py`). Each deck writes its traces with `wrdata`, and `python3 -m scora.post` computes the figures. A figure is printed only if every output ends within 10 uA r(code) +-15 %, read over the last 1 us of a transient of at least 15 us or at an operating point, so a dead or stuck circuit fails its row instead of passing it. The function bench is the exception, because its figure is the deviation of every output from 10 uA. The trim search refuses only a run whose outputs carry no current, lie more than 50 % from the nominal of their code or have not settled, so that a part beyond the trim span is still measured and reported out of range. The trim bench takes its steps between codes from operating points, where the filter's timer has run and the outputs sit on the filter capacitor as in a settled part, and refuses them when an output at any code carries no current or lies more than 50 % from the nominal of that code. The psrr, noise and loop benches refuse an operating point in which the filter is in the wrong state, and every operating point is seeded with the filter's timer run out, because the solver could otherwise stall with the timer latch half way. A bench with several cases is judged in one call of `scora.post`, which prints the worst figure only if every case passed and otherwise exits 1 with the reason.

| Bench | Analysis | Figure |
|---|---|---|
| function | transients from power-down release and from a 2 ms supply ramp, code 1000b | error_pct, the worse transient |
| wake | transient from power-down release, PD falling through 1 kOhm with a 1 ns edge, run for 260 us so that it covers the filter timer's hand-over at 120 to 200 us | settle_us, last exit from the 1 % band |
| overshoot | the same transient | overshoot_pct, the largest peak of the four outputs above their final current |
| supply | the same transient | idd_ua, outputs excluded |
| ramp | VDD ramping in 1 us, 100 us and 2 ms | settle_us after VDD reaches its final value, the worst ramp |
| ramp_overshoot | the same ramps | overshoot_pct, the largest peak of the four outputs above their final current from the start of each ramp |
| drift | .dc temp -20 to 85 C at codes 0000b, 1000b and 1111b | ppm_per_c, box method, the worst code |
| trim | trim search at 27 C: power-down release at the first candidate of the nominal law and the neighbours of the nearest code until it stands, or at every code when a measured step leaves 0.5 to 2 nominal steps. Before the search, one run takes an operating point at each of the 16 codes | iout_ua at the picked code, code, out_of_range; step_largest_pct and step_smallest_pct, the largest and smallest change of an output's current from one code to the next, in percent of that output's current at code 1000b |
| mismatch | transient at code 1000b, 30 seeded samples at typical | iout_ua |
| noise | .noise of IOUT0 at codes 1000b and 1111b, device shares in the log | pa_rthz at 100 kHz |
| loop | .ac, loop broken at GATE by Middlebrook's double injection, codes 0000b and 1111b, with the filter's timer run out | pm_deg |
| loop_bypass | the same deck, with the filter held in its power-down state, so the bypass is closed and its capacitor charges from GATE | pm_deg |
| enable | transient with the core running, EN0 falling at 220 us and rising at 226 us while EN1 to EN3 stay high, then an operating point with every output disabled at fast_hot | off_us and on_us of IOUT0, others_pct, the largest move of IOUT1 to IOUT3, leakage_na of a disabled output, and idd_disabled_ua, the supply current with all four outputs disabled, which no row reads |
| powerdown | power-down with every output enabled and with every output disabled, entered from a working circuit at codes 0000b and 1111b and settled at operating points, and power-up with PD high and every output disabled on a 10 us supply ramp, outputs held at 0.6 V | idd_na, the current drawn from VDD and from the four output nodes, the worst case |
| psrr | .ac on VDD | db_1mhz, 20 log10 of (dV/V) / (dI/I) |
| model | the model fitted from the core, mirror and op-amp blocks, against the whole circuit from -20 to 85 C at codes 0000b, 1000b and 1111b | drift_error_ppm_per_c, the box drift of the difference of the two curves, and level_error_pct, their largest relative difference |
| model_terms | the model refitted within 10 C of the corner's temperature, its noise at 100 kHz and code 1111b against .noise of the whole circuit, and at typical its sigma/mean of IOUT0 at code 1000b against 30 seeded operating points of the whole circuit | noise_error_pct, and sigma_error_pct at typical |
| mirror_block | operating points at codes 0000b and 1111b with the outputs at 0.6 V, at the corner and at 1.08 V and -20, 27 and 85 C | headroom_mv, the least vds - vdsat of every source and cascode at the corner; headroom_1v08_mv at 1.08 V, which no row reads |
| compliance | the outputs swept from 0.6 V down to 0.3 V and up to 0.9 V at codes 0000b, 1000b and 1111b | compliance_high_v and compliance_low_v, the worst edges of IOUT0's 1 % band around its value at 0.6 V |
| core (scora_core.toml) | .dc temp -20 to 85 C with the core extracted, branch currents through ammeters between the cascodes and the core | drift_ppm_per_c, the worse branch; the log gives IOUT0's drift and the ratio of IOUT0 to branch A |
| opamp (scora_opamp.toml) | the loop bench with the op-amp extracted | pm_deg |

The block benches are listed in signoff/scora.toml, and no row reads them:

| Bench | What it prints |
|---|---|
| core_block | with GATE swept and the loop broken: the start-up release point, VA - VB there, and DT2's voltage in kT/q |
| opamp_block (run with `--schematic`, since it reads devices by name) | at codes 0000b and 1111b: saturation margins of the pair, load, tail and second stage, the second stage's gain, the core loop's DC gain, unity-gain frequency and phase margin, and the gain of the bias loop through VBP |
| transfer | the whole circuit at each of the 16 codes at 27 C, for the datasheet |
| enable_hold | IOUT0 with EN0 low through a power-down release and supply ramps of 1 us and 100 us with PD low: its largest current and the time of its last exit from 1 % of 10 uA, from release or from VDD at half its final value, and IOUT1 at the end |

## Trimming a part

The trim code of a part is chosen from currents measured on it at 27 C. Write one line for each code you have measured, with the code and the mean output current in uA, and run `python3 -m scora.trim FILE`. Start with code 1000b alone, and measure each code that the command names next. From one code it names the first candidate of the nominal law 0.85 + 0.02 * code. After that it prints the code whose measured current is nearest 10 uA once both neighbours of that code have been measured, and until then it names the codes still to be measured and exits with status 3. A tie goes to the higher code. A code at either end of the range (0000b or 1111b) is reported as out of range, with the current that it reaches.

The nearest of the neighbours is only the nearest of all codes while the current rises with the code by about one nominal step, 0.02 of the untrimmed current. The command therefore checks every measured step between neighbouring codes. A step that falls, or that lies outside 0.5 to 2 nominal steps, is named, and the command then asks for every code and prints the nearest of all 16. A part whose trim bits 2 and 3 are swapped, for example, is measured at codes 1000b, 1100b, 1011b and 1101b, shows a step of 5.2 nominal steps from 1011b to 1100b, and ends at code 0100b after all 16 codes. The trim bench runs the same search on the simulated part, with a power-down release for each measured code.

```
$ cat part.txt
8 10.0713
$ python3 -m scora.trim part.txt
trim: the nominal law gives code 7.64 from code 8, so the first candidate is code 8 (1000b)
trim: code 8 (1000b) is nearest so far, 10.0713 uA
trim: the table cannot decide yet, measure code 7 (0111b) and 9 (1001b) next
$ cat part.txt
8 10.0713
7 9.9235
9 10.2873
$ python3 -m scora.trim part.txt
trim: code 8 (1000b), 10.0713 uA
```

The three currents are those that the trim bench measured at typical in the whole run of commit 7c1cff0.

## The model

scora/model.py holds the output current as the circuit's equations: the PTAT current from V_DT1(I) - V_DT2(I) = I R1 with eight DT2 units, the CTAT current V_DT1 / R2, R1 and R2 as 5 and 19 rppd units with their temperature coefficients, the op-amp's error VA - VB = Vos(T) + (V_GATE(T) - V_ref) / A(T) entering through -1 / (Z_B - Z_A), and the mirror ratio r(T, code) as a base and one weight for each trim bit. Each output's current is that times its enable, 1 or 0. Its mismatch term adds the sigmas of IOUT0's ratio, of MP1 against MP2, of the core current and of the op-amp offset. Its noise term adds each block's share at 100 kHz with the same gains, and takes every share that reaches the outputs through GATE, and the filter resistor's own thermal noise, at the filter's transfer |1 / (1 + j f / f_p)|. The rest of the filter's noise at GATEF and the output stack's own noise are not filtered (doc/noise_budget.rst).

The model bench (scora/model_bench.py) fits every parameter at the corner it runs at, from block simulations with the core and the op-amp extracted: the core swept with VA = VB at 22 temperatures, five mirror copies at codes 0000b, 0001b, 0010b, 0100b and 1000b swept in GATE, the op-amp swept in VA - VB, and an .ac of scora_filter from GATE to GATEF, which gives R_f and C_f. It then compares the model's curves with the whole circuit's at codes 0000b, 1000b and 1111b. Its drift figure holds the model_drift row and its level figure the model_level row, at most 1 %, which sees a model whose level is off where the drift figure alone cannot (finding R18 of the design review). The model's unit counts are the design's, so a drawn core that differs from them shows in the model row, and the planted DT2 fault reruns this bench alone.

The model_terms bench (scora/terms_bench.py) fits the same blocks at five temperatures within 10 C of the corner's, because its terms are taken at the corner's temperature alone. It runs block .noise at 100 kHz, the filter's at GATEF among them, and .noise of the whole circuit at code 1111b, for the model_noise row (within 20 % at every corner). At typical, where the mismatch row samples, it also takes 40 mismatch samples of the blocks, with IOUT0 sensed on its own, and 30 operating points of the whole circuit at code 1000b at the seeds 1 to 30 of the mismatch row, for the model_mismatch row (within 20 %). The benches share no results, so each fits its own model. `make record-model` runs both at the three corners, the second with `--every-corner` through records/model.toml, and writes the records that CI has no time for (records/model.txt) from the first bench's models and the second bench's mismatch terms.

## Planted faults

Each planted fault is a patch under tests/faults that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| startup_enable_phase.patch | the switch that enables the start-up's threshold inverter driven by pdb instead of pd | the function_corners row, 99.2 to 100 % at the three corners |
| opamp_inputs_swapped.patch | VA and VB swapped at the op-amp's inputs | meant for the function_typical row (36.8 % before the output stage); with the filter, the enable and the power-on reset the faulted 2 ms ramp at typical did not finish within signoff's time-out in the run of commit 13c45e4, so the fault is not caught and stands in signoff/pending |
| cascode_bias_without_degeneration.patch | the VCAS resistor sized for the sources' vdsat alone, without their 0.07 V of degeneration | the mirror_headroom row, whose figure falls from 65 to 83 mV to between -13.1 and 11.5 mV |
| segment_switch_wrong_bit.patch | the leg switch of output 0's 16-unit trim segment (xws03) on select line sel2 instead of sel3 | the trim_step_largest row, at 20.9 % (IOUT0 from code 0011b to 0100b) in a schematic run of the trim bench at typical, where the other corners were not run |
| dt2_unit_unconnected.patch | one of the eight DT2 units drawn and netlisted as a dummy | the model_drift row at 102.8 to 114.7 ppm/C, because the model keeps the design's eight units |
| core_well_untied.patch | no ntap in the DTMOST n-well of the core layout | LVS of scora_core |

A circuit fault must move a row with a figure, because a refused guard leaves its row without a value, which the fault check does not count. The function bench therefore prints its figure without the guard, since that figure is itself each output's deviation from 10 uA. The segment fault also takes IOUT0 to 8.87 uA at the code that the search picks (1010b), because the search works on the mean of the four outputs. The cascode fault is held by the headroom row rather than the compliance row, because the compliance edge is set by the sources and their degeneration and hardly moves with VCAS (doc/notes/compliance-edge-and-cascode-bias.md).

## Files

| Path | Contents |
|---|---|
| spice/ | scora_core, scora_opamp, scora_startup, scora_filter, scora_trim, scora_mirror, scora_enable and the top cell scora |
| layout/ | the gdstk scripts of the core and the op-amp, the PCell helper and the picture script |
| gmid/ | the gm/ID sweep deck, its generator script and the generated tables |
| benches/ | the testbenches, and benches/blocks/ for the block benches |
| scora/ | the measurements, the trim search (trim.py) and its bench (trim_bench.py), the model (model.py), its two benches (model_bench.py, terms_bench.py) and its records (model_records.py), and the command-bench harness |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the noise budget, the plots and their script, the layout pictures and a note for each design failure met |
| records/ | configurations and patches of runs made by hand outside CI, with their figures, and the ideal-bootstrap trial of the output stack under records/output-stage |
