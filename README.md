# SCORA

SCORA is a 10 uA bandgap current reference macro for an optical-link transceiver on IHP SG13G2. It biases the receiver TIA and the laser driver from one supply of 1.08 to 1.32 V over -20 to 85 C, and sources four trimmed, cascoded 10 uA currents into nodes held at 0.6 V. The core is a Banba current-summing reference in which dynamic-threshold PMOS devices (an sg13_lv pmos with gate, drain and n-well tied together) replace the diodes, so the core nodes sit at 0.19 to 0.33 V (the core_block bench over the corners, design review finding F1). Each core branch carries 20 uA and the outputs mirror it at half that (K = 0.5). Every PMOS source of the mirror has its own rppd degeneration resistor, which sets the ratios and keeps the output noise below 5 pA/rtHz. A Miller two-stage op-amp holds the two core nodes equal, a replica start-up brings the loop out of its zero-current state, a 4-bit pin trim sets the output ratio to 0.85 + 0.02 * code, and a PD pin powers the macro down.

Every device is an sg13_lv MOS, an rppd resistor or a cmim capacitor of the kit. The circuit is hand-written SPICE under `spice/`, one block a file, sized from gm/ID tables generated in `gmid/`. The core and the op-amp are drawn by one gdstk script each under `layout/`, and every whole-circuit row simulates both as extracted layouts. The datasheet for the integrator is doc/datasheet.rst.

The project is signed off by `signoff`, a tool that the project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off.

## Block diagram

```
          VDD
           |
   +-------+---------------------------------------------------------+
   |  scora_mirror: degenerated, cascoded PMOS bank on GATE and VCAS  |
   |   MP1 -> VA    MP2 -> VB    4 x (85 units + 2/4/8/16 on G) -------+--> IOUT[3:0]
   |   bias copy of GATE -> VCAS diode and VBP diode                   |
   +---^---------+------^---------------^----------------------------+
       |GATE     |VBP   |               |G[3:0]
   +---+---------v-+    |        +------+---------+   +--------------+
   | scora_opamp   |    +--------+ scora_trim     |<--+ TRIM[3:0]    |
   | VB(+) VA(-)   |     GATE    | transmission   |   +--------------+
   | tail and M7   |             | gates          |
   | on VBP        |             +----------------+
   +---^-----^-----+                               +----------------------+
       |VB   |VA           GATE <------------------+ scora_startup        |
   +---+-----+-----+                               | replica, pull-down,  |<-- PD
   | scora_core    |                               | PD buffer (pd, pdb)  |
   | DT1 | R2a     |                               +----------------------+
   | R1+8xDT2|R2b  |
   +---------------+
          VSS
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | power-down, active high, full-swing CMOS |
| TRIM[3:0] | input | output ratio 0.85 + 0.02 * code |
| IOUT[3:0] | output | 10 uA sourced into a node at 0.6 V |

## Results

The table below is spec/table.md of the whole run `signoff run signoff/scora.toml` and of the two drawn blocks' configurations, made by .ci/run in a fresh clone of commit 404ba4a on 2026-12-25, which took 35 minutes on 8 cores. Every whole-circuit row simulates the core and the op-amp from their extracted layouts (capacitance only) and the start-up, trim and mirror blocks from their schematics, which signoff reports as "on the schematic". Rows held at every corner give their worst corner, and the margin is the distance of the worst figure from its limit.

| Row | Limit | Worst | Margin | Unit | Where | Netlists | Status |
|---|---|---|---|---|---|---|---|
| function_typical | at most 5 | 0.59537 | 4.40 | % | typical | core and op-amp extracted | met |
| function_corners | at most 15 | 2.9936 | 12.0 | % | fast_hot | core and op-amp extracted | met |
| drift | at most 200 | 97.848 | 102 | ppm/C | fast_hot | core and op-amp extracted | met |
| drift_stretch | at most 100 | 97.848 | 2.15 | ppm/C | fast_hot | core and op-amp extracted | met (stretch) |
| trimmed_current | at least 9.8, at most 10.2 | 10.059 (9.9804 to 10.059) | 0.14 | uA | typical temp=27 | core and op-amp extracted | met |
| mismatch | at most 0.03 | 0.0045012 | 0.0255 | (ratio) | typical, sigma/mean of 30 samples | core and op-amp extracted | met |
| noise | at most 5 | 4.535 | 0.465 | pA/rtHz | fast_hot | core and op-amp extracted | met |
| wake | at most 5 | 1.9792 | 3.02 | us | slow_cold | core and op-amp extracted | met |
| startup | at most 5 | 1.2068 | 3.79 | us | slow_cold | core and op-amp extracted | met |
| phase_margin | at least 55 | 68.233 | 13.2 | deg | fast_hot | core and op-amp extracted | met |
| supply_current | at most 80 | 72.803 | 7.20 | uA | typical | core and op-amp extracted | met |
| powerdown_current | at most 200 | 68.07 | 132 | nA | fast_hot | core and op-amp extracted | met |
| rejection | at least 30 | -12.885 | -42.9 | dB | fast_hot | core and op-amp extracted | missed (stretch) |
| model_drift | at most 30 | 2.4649 | 27.5 | ppm/C | slow_cold | core and op-amp extracted against the model | met |
| core_drift (scora_core.toml) | at most 200 | 97.555 | 102 | ppm/C | fast_hot | core extracted, the rest schematic | met |
| opamp_phase_margin (scora_opamp.toml) | at least 55 | 68.561 | 13.6 | deg | fast_hot | op-amp extracted, the rest schematic | met |

Both drawn blocks pass DRC and LVS, the four planted faults are caught, and all three configurations end in SIGNOFF PASS. `signoff run signoff/scora.toml --release`, run once on the same clone, also ended in SIGNOFF PASS. The rows marked stretch gate nothing. The drift stretch is met at every corner, and the rejection stretch is missed at every corner, because GATE is held against VSS by the op-amp's NMOS second stage, where the loop gain at 1 MHz is only 1.3 to 2. Three attempts at it are recorded in doc/notes/rejection-at-1mhz.md, and it stays in signoff/pending with its best figure. The noise budget behind the noise row is in doc/noise_budget.rst.

The trim search picked code 1000b at typical, 1001b at slow_cold and 0110b at fast_hot. The model row reads 1.88 ppm/C at typical, 2.46 at slow_cold and 1.09 at fast_hot. In that run the model was still one bench, which also printed the model's noise and mismatch against the transistors:

| Corner | Model noise, code 1111b, 100 kHz | .noise of the whole circuit | Model mismatch sigma/mean, code 1000b |
|---|---|---|---|
| typical | 3.769 pA/rtHz (-1.4 %) | 3.822 pA/rtHz | 0.459 % |
| slow_cold | 3.291 pA/rtHz (+0.3 %) | 3.281 pA/rtHz | 0.449 % |
| fast_hot | 4.473 pA/rtHz (-1.4 %) | 4.535 pA/rtHz | 0.488 % |

The mismatch row reads 0.450 % over its 30 samples at typical, and the 300-sample run of records/README.md reads 0.527 %. The model's sigmas in this table come from 100 samples of the blocks in which the four outputs shared one sensing source, so they are the sigma of the mean of the four outputs and read low against IOUT0's (doc/notes/model-mismatch-mean-of-four.md).

The model is now two benches, with three rows of the project's own (model_level, model_noise and model_mismatch), which came after the whole run above. They were run with `signoff sim` at typical on commit e3392b6:

| Command | Figures | Run time |
|---|---|---|
| `signoff sim signoff/scora.toml model --corner typical` | drift_error_ppm_per_c 1.884, level_error_pct 0.114 | 1 min 47 s |
| `signoff sim signoff/scora.toml model_terms --corner typical` | model noise 3.769 against 3.822 pA/rtHz (noise_error_pct 1.39), model sigma/mean 0.478 % against 0.450 % of the whole circuit over the mismatch row's 30 seeds (sigma_error_pct 6.16) | 3 min 35 s |
| `signoff sim signoff/scora.toml model_terms --corner slow_cold` | model noise 3.291 against 3.281 pA/rtHz (noise_error_pct 0.28), no mismatch term | 29 s |
| `signoff sim signoff/scora.toml trim --corner typical` | code 1000b at 10.0595 uA after codes 1000b, 0111b and 1001b | 59 s |

The whole circuit's 0.450 % equals the mismatch row's figure of the whole run, because the bench takes the same seeds 1 to 30. `signoff sim` lists every row of a bench at the corner that it is asked for, so at slow_cold it also lists the model_mismatch row as not measured, as it judges the typical-only supply_current row there too. The model bench has not been run at slow_cold or fast_hot since the split, nor the model_terms bench at fast_hot.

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
| `make signoff` | the main job: `signoff run signoff/scora.toml`, every bench at the typical, slow_cold and fast_hot corners, the 30-sample mismatch run and the planted faults |
| `make pictures` | draws doc/layout_*.png from the GDS |
| `make record-mismatch` | the 300-sample mismatch run at typical, outside CI |
| `make record-slow-cold` | wake and supply-ramp start-up over 300 mismatch samples at slow_cold, outside CI |
| `make record-crossings` | the shortest benches at the crossings of the specification's ranges, outside CI |
| `make record-model` | both model benches at the three corners, the mismatch term at each, then the trim range against temperature and the trimmed current over 1000 mismatch samples of the model, written to records/model.txt |
| `make record-core-rc` | the core extracted with wire resistance, and the wiring of each resistor string, outside CI |
| `make plots` | the datasheet's benches at the three corners, then doc/plot_*.png by doc/plots.py |

While designing, `signoff sim signoff/scora.toml BENCH --corner typical` runs one bench at one corner, and `make block BENCH=core_block` runs one bench at all three corners. `make gmid` regenerates the gm/ID tables. CI runs `.ci/run`, which runs `make test`, then `make layout`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`.

## Benches

Every bench is a plain ngspice deck under `benches/` except the trim search and the two model benches, which are Python command benches (`scora/trim_bench.py`, `scora/model_bench.py`, `scora/terms_bench.py`). Each deck writes its traces with `wrdata`, and `python3 -m scora.post` computes the figures. A figure is printed only if every output ends within 10 uA r(code) +-15 %, read over the last 1 us of a transient of at least 15 us or at an operating point, so a dead or stuck circuit fails its row instead of passing it. The function bench is the exception, because its figure is the deviation of every output from 10 uA. The trim search refuses only a run whose outputs carry no current, lie more than 50 % from the nominal of their code or have not settled, so that a part beyond the trim span is still measured and reported out of range. A bench with several cases is judged in one call of `scora.post`, which prints the worst figure only if every case passed and otherwise exits 1 with the reason.

| Bench | Analysis | Figure |
|---|---|---|
| function | transients from power-down release and from a 2 ms supply ramp, code 1000b | error_pct, the worse transient |
| wake | transient from power-down release, PD falling through 1 kOhm with a 1 ns edge | settle_us, last exit from the 1 % band; overshoot_pct, which no row reads |
| supply | the same transient | idd_ua, outputs excluded |
| ramp | VDD ramping in 1 us, 100 us and 2 ms | settle_us after VDD reaches its final value, the worst ramp |
| drift | .dc temp -20 to 85 C at codes 0000b, 1000b and 1111b | ppm_per_c, box method, the worst code |
| trim | trim search at 27 C: power-down release at the first candidate of the nominal law and the neighbours of the nearest code until it stands, or at every code when a measured step leaves 0.5 to 2 nominal steps | iout_ua at the picked code, code, out_of_range |
| mismatch | transient at code 1000b, 30 seeded samples at typical | iout_ua |
| noise | .noise of IOUT0 at codes 1000b and 1111b, device shares in the log | pa_rthz at 100 kHz |
| loop | .ac, loop broken at GATE by Middlebrook's double injection, codes 0000b and 1111b | pm_deg |
| powerdown | transient from a working circuit, then PD asserted, codes 0000b and 1111b | idd_na |
| psrr | .ac on VDD | db_1mhz, 20 log10 of (dV/V) / (dI/I) |
| model | the model fitted from the core, mirror and op-amp blocks, against the whole circuit from -20 to 85 C at codes 0000b, 1000b and 1111b | drift_error_ppm_per_c, the box drift of the difference of the two curves, and level_error_pct, their largest relative difference |
| model_terms | the model refitted within 10 C of the corner's temperature, its noise at 100 kHz and code 1111b against .noise of the whole circuit, and at typical its sigma/mean of IOUT0 at code 1000b against 30 seeded operating points of the whole circuit | noise_error_pct, and sigma_error_pct at typical |
| core (scora_core.toml) | .dc temp -20 to 85 C with the core extracted | drift_ppm_per_c |
| opamp (scora_opamp.toml) | the loop bench with the op-amp extracted | pm_deg |

The block benches are listed in signoff/scora.toml, and no row reads them:

| Bench | What it prints |
|---|---|
| core_block | with GATE swept and the loop broken: the start-up release point, VA - VB there, and DT2's voltage in kT/q |
| opamp_block (run with `--schematic`, since it reads devices by name) | at codes 0000b and 1111b: saturation margins of the pair, load, tail and second stage, the second stage's gain, the core loop's DC gain, unity-gain frequency and phase margin, and the gain of the bias loop through VBP |
| compliance | the output current with the outputs swept from 0.3 to 0.9 V, and the edges of the 1 % band around its value at 0.6 V |
| transfer | the whole circuit at each of the 16 codes at 27 C, for the datasheet |

## Trimming a part

The trim code of a part is chosen from currents measured on it at 27 C. Write one line for each code you have measured, with the code and the mean output current in uA, and run `python3 -m scora.trim FILE`. Start with code 1000b alone, and measure each code that the command names next. From one code it names the first candidate of the nominal law 0.85 + 0.02 * code. After that it prints the code whose measured current is nearest 10 uA once both neighbours of that code have been measured, and until then it names the codes still to be measured and exits with status 3. A tie goes to the higher code. A code at either end of the range (0000b or 1111b) is reported as out of range, with the current that it reaches.

The nearest of the neighbours is only the nearest of all codes while the current rises with the code by about one nominal step, 0.02 of the untrimmed current. The command therefore checks every measured step between neighbouring codes. A step that falls, or that lies outside 0.5 to 2 nominal steps, is named, and the command then asks for every code and prints the nearest of all 16. A part whose trim bits 2 and 3 are swapped, for example, is measured at codes 1000b, 1100b, 1011b and 1101b, shows a step of 5.2 nominal steps from 1011b to 1100b, and ends at code 0100b after all 16 codes. The trim bench runs the same search on the simulated part, with a power-down release for each measured code.

```
$ cat part.txt
8 10.0595
$ python3 -m scora.trim part.txt
trim: the nominal law gives code 7.70 from code 8, so the first candidate is code 8 (1000b)
trim: code 8 (1000b) is nearest so far, 10.0595 uA
trim: the table cannot decide yet, measure code 7 (0111b) and 9 (1001b) next
$ cat part.txt
8 10.0595
7 9.9050
9 10.2733
$ python3 -m scora.trim part.txt
trim: code 8 (1000b), 10.0595 uA
```

The three currents are those that the trim bench measured at typical in the whole run of commit 404ba4a.

## The model

scora/model.py holds the output current as the circuit's equations: the PTAT current from V_DT1(I) - V_DT2(I) = I R1 with eight DT2 units, the CTAT current V_DT1 / R2, R1 and R2 as 5 and 18 rppd units with their temperature coefficients, the op-amp's error VA - VB = Vos(T) + (V_GATE(T) - V_ref) / A(T) entering through -1 / (Z_B - Z_A), and the mirror ratio r(T, code) as a base and one weight for each trim bit. Its mismatch term adds the sigmas of IOUT0's ratio, of MP1 against MP2, of the core current and of the op-amp offset, and its noise term adds each block's share at 100 kHz with the same gains.

The model bench (scora/model_bench.py) fits every parameter at the corner it runs at, from block simulations with the core and the op-amp extracted: the core swept with VA = VB at 22 temperatures, five mirror copies at codes 0000b, 0001b, 0010b, 0100b and 1000b swept in GATE, and the op-amp swept in VA - VB. It then compares the model's curves with the whole circuit's at codes 0000b, 1000b and 1111b. Its drift figure holds the model_drift row and its level figure the model_level row, at most 1 %, which sees a model whose level is off where the drift figure alone cannot (finding R18 of the design review). The model's unit counts are the design's, so a drawn core that differs from them shows in the model row, and the planted DT2 fault reruns this bench alone.

The model_terms bench (scora/terms_bench.py) fits the same blocks at five temperatures within 10 C of the corner's, because its terms are taken at the corner's temperature alone. It runs block .noise at 100 kHz and .noise of the whole circuit at code 1111b, for the model_noise row (within 20 % at every corner). At typical, where the mismatch row samples, it also takes 40 mismatch samples of the blocks, with IOUT0 sensed on its own, and 30 operating points of the whole circuit at code 1000b at the seeds 1 to 30 of the mismatch row, for the model_mismatch row (within 20 %). The benches share no results, so each fits its own model. `make record-model` runs both at the three corners, the second with `--every-corner` through records/model.toml, and writes the records that CI has no time for (records/model.txt) from the first bench's models and the second bench's mismatch terms.

## Planted faults

Each planted fault is a patch under tests/faults that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| startup_enable_phase.patch | the start-up pull-down's footer on pd instead of pdb | the function_corners row, at slow_cold on the 2 ms supply ramp |
| opamp_inputs_swapped.patch | VA and VB swapped at the op-amp's inputs | the function_corners row |
| dt2_unit_unconnected.patch | one of the eight DT2 units drawn and netlisted as a dummy | the model_drift row at 102 to 113 ppm/C, because the model keeps the design's eight units (the model bench alone, without the noise and mismatch terms) |
| core_well_untied.patch | no ntap in the DTMOST n-well of the core layout | LVS of scora_core |

A circuit fault must move a row with a figure, because a refused guard leaves its row without a value, which the fault check does not count. The function bench therefore prints its figure without the guard, since that figure is itself each output's deviation from 10 uA. Note that the circuit leaves its zero-current state without the start-up on power-down release and on the faster supply ramps, so only the 2 ms ramp at slow_cold shows the start-up at work (doc/notes/startup-fault-transients.md).

## Files

| Path | Contents |
|---|---|
| spice/ | scora_core, scora_opamp, scora_startup, scora_trim, scora_mirror and the top cell scora |
| layout/ | the gdstk scripts of the core and the op-amp, the PCell helper and the picture script |
| gmid/ | the gm/ID sweep deck, its generator script and the generated tables |
| benches/ | the testbenches, and benches/blocks/ for the block benches |
| scora/ | the measurements, the trim search (trim.py) and its bench (trim_bench.py), the model (model.py), its two benches (model_bench.py, terms_bench.py) and its records (model_records.py), and the command-bench harness |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the noise budget, the plots and their script, the layout pictures and a note for each design failure met |
| records/ | configurations and patches of runs made by hand outside CI, with their figures |
