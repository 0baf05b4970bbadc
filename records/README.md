# Recorded runs

These runs are made by hand outside CI, because they take longer than CI allows or cover cases that no locked row holds. Each configuration here includes signoff/scora.toml and adds its own rows, except core_rc.toml, which includes the core's own configuration and extracts it with wire resistance. Their results are written up in doc/notes and in the design review.

| Configuration | Command | What it records |
|---|---|---|
| crossings.toml | `make record-crossings` | fast and hot at 1.08 V, and ss transistors against bcs passives and ff against wcs at 27 C and 1.08 and 1.32 V |
| slow_cold_mismatch.toml | `make record-slow-cold` | wake and supply-ramp settling at slow_cold over 300 mismatch samples, every sample held to 5 us |
| startup_ramp.toml | `make record-startup` | settling after the 2 ms supply ramp over 300 mismatch samples at slow_cold and 100 at fast_hot, every sample held to 5 us and written to startup_ramp.txt |
| signoff/scora.toml | `make record-mismatch` | the mismatch row over 300 samples at typical |
| signoff/scora.toml and model.toml | `make record-model` | the model bench and the model_terms bench (with `--every-corner`, which model.toml adds) at the three corners, then from the fitted models and mismatch terms the current of every code against temperature and the trim search over 1000 mismatch samples of the model (model.txt, written by `python3 -m scora.model_records`) |
| core_rc.toml | `make record-core-rc` | the drawn core extracted with wire resistance (parasitics rc), and the wiring in series with each resistor string, printed by `python3 -m scora.wiring` |

## Start-up from the 2 ms supply ramp over mismatch

On the 2 ms supply ramp at slow_cold the core leaves its zero-current state only through the start-up, so this is the case that shows the start-up over mismatch. `make record-startup` runs the ramp_2ms bench of startup_ramp.toml (benches/ramp_2ms.sp, the 2 ms ramp of the ramp bench alone, with PD low and code 1000b) over seeds 1 to 300 at slow_cold and then over seeds 1 to 100 at fast_hot. The target returns at once and leaves the run in the background under nohup. You can follow it with `tail -f build/rec-startup/record.log`, which gives the commit, the start and the end of each corner, and the summary of the records.

When both corners are done, `python3 -m scora.startup_records` writes startup_ramp.txt. It holds a line for every sample with its seed, its settle time from VDD reaching its final value to within 1 % of the final current, the range of its four final currents and its result. Each sample is held to the 5 us of its row in startup_ramp.toml. A sample that gives no figure is written as a failure with its reason, for example a refused guard (the outputs outside 10.1 uA +-15 % at the end), an ngspice failure or a run that did not finish. A sample is never left out. The generator exits non-zero when any sample failed, and it refuses to write a record from a missing run folder or one that holds more samples than were asked for.

The target can be narrowed with make variables:

| Variable | Default | Meaning |
|---|---|---|
| STARTUP_SLOW_COLD | 300 | samples at slow_cold |
| STARTUP_FAST_HOT | 100 | samples at fast_hot |
| STARTUP_JOBS | 2 | simulations run at once |
| STARTUP_RUN | build/rec-startup | run folders of both corners and record.log |
| STARTUP_RECORD | records/startup_ramp.txt | records file |

A sample takes about 25 s on one core (see the trial below), so the whole record takes about 400 x 25 s / STARTUP_JOBS, under 1.5 hours at the default of 2.

### Record on commit fd651f8

`make record-startup STARTUP_JOBS=5` ran on commit fd651f8, with the core and the op-amp extracted, from 12:25 to 13:31 on 8 cores that it shared with other runs, and startup_ramp.txt holds every sample.

| Corner | Samples | Settled within 5 us | Settling | Final currents of the four outputs | Failed |
|---|---|---|---|---|---|
| slow_cold | 300 | 299 | 0 us in every settled sample | 9.527 to 9.845 uA | seed 194 |
| fast_hot | 100 | 100 | 0 us in every sample | 10.176 to 10.490 uA | none |

Every settled sample was already within 1 % of its final current when VDD reached its final value, so the start-up acts during the ramp and no sample is left near zero current. Seed 194 at slow_cold gave no figure, because ngspice stopped at 1.181 ms into the ramp with a time step too small at the PD pin. The circuit is not at fault there: the same deck of that sample, run again by hand with ngspice at a largest step of 0.5 us and of 0.2 us (in place of 1 us), settles in 0 us with IOUT0 at 9.643 uA. The record lists the sample as failed, as it was run.

### Trial on 4 samples, on commit e703cca

This was a trial of the target on 4 samples at each corner, not the record. It was run on commit e703cca with the core and the op-amp extracted:

    make record-startup STARTUP_SLOW_COLD=4 STARTUP_FAST_HOT=4 STARTUP_JOBS=1 \
      STARTUP_RUN=build/trial-startup STARTUP_RECORD=build/trial-startup/startup_ramp.txt

| Corner | Samples | Settling | Final currents | Failed | Run time |
|---|---|---|---|---|---|
| slow_cold | 4 of 4 | 0 us in every sample | 9.689 to 9.788 uA | none | 104 s |
| fast_hot | 4 of 4 | 0 us in every sample | 10.260 to 10.368 uA | none | 86 s |

Every output of these samples was already within 1 % of its final current when VDD reached its final value, so each settle time is 0. The run times are from the dates in record.log and include the extraction of the drawn blocks at each corner, which gives 21 to 26 s a sample on one core.

## Core string wiring, on commit 8c71382

`make record-core-rc` extracted the core drawn by commit 8c71382 with wire resistance and ran `python3 -m scora.wiring` on the netlist. That core has 19 units in each R2 string and 5 in R1, all 4 x 19.84 um. For each string the script solves the wiring network from the string's port to its far end (VSS, or the DT2 source terminals tied together for vb1) once with the rppd bodies shorted and once with them in place, and checks that the bodies add up to the string's unit count.

| String | Between the units | Heads' contacts | Wiring | Body | Share |
|---|---|---|---|---|---|
| R1, vb to vb1 | 16.64 Ohm | 13.64 Ohm | 3.01 Ohm | 6.536 kOhm | 0.046 % |
| R2a, va to vss | 65.74 Ohm | 51.82 Ohm | 13.92 Ohm | 24.835 kOhm | 0.056 % |
| R2b, vb to vss | 69.76 Ohm | 51.82 Ohm | 17.94 Ohm | 24.835 kOhm | 0.072 % |

Every string is under the 0.2 % that the layout aims at. The heads' contacts are the contact rows inside the kit's rppd cell, which Magic counts at 15 Ohm a cut and which the rppd model already holds in its head term, so they are taken off the wiring. The core of commit 2dcd648, with 18 units in each R2 string, read 3.08, 13.91 and 17.39 Ohm of wiring (0.047, 0.059 and 0.074 %) by the same command, and the core of commit a6cae98 read 402.04, 875.09 and 879.03 Ohm (6.15, 3.72 and 3.74 %). Note that tying the DT2 terminals together leaves out the Metal1 anode bars inside the DTMOST units, and the wiring from va to DT1 is not reported. The sign-off rows still extract capacitance only. No bench was run on this netlist.

## Overshoot on the supply ramps, on commit fd651f8

`signoff sim signoff/scora.toml ramp --corner typical,slow_cold,fast_hot -j 3` ran on commit fd651f8, with the core and the op-amp extracted and the ramp bench's post line of that commit, which also printed each ramp's overshoot above the final current from VDD reaching its final value on.

| Corner | 1 us ramp | 100 us ramp | 2 ms ramp | Settling, 1 us ramp |
|---|---|---|---|---|
| typical | 188 % | 0.74 % | 0.037 % | 0.636 us |
| slow_cold | 202 % | 0.66 % | 0.033 % | 1.046 us |
| fast_hot | 60 % | 0.88 % | 0.044 % | 0.384 us |

On the 1 us ramp GATE lags VDD, so the outputs carry up to three times their final current for about 0.3 us after VDD arrives. No row bounds it (design review finding B6). The ramp bench now prints the settling alone, since a post line makes one call.

## Model records, on commit 5c922f1

`make record-model` ran the model bench and the model_terms bench (with `--every-corner`) at the three corners on commit 5c922f1, with the core and the op-amp extracted, and wrote records/model.txt from the three fitted models and their mismatch terms. The models agree with the whole circuit to 2.2 (typical), 2.6 (slow_cold) and 1.6 ppm/C (fast_hot) as the box drift of the difference of the curves, and to 0.086 to 0.092 % in level. The file holds the current of every code from -20 to 85 C at each corner, and the trim search of scora.trim run on 1000 mismatch samples of each model at 27 C.

| Corner | Untrimmed sigma/mean of IOUT0, code 1000b | Codes picked | Trimmed current | Outside 9.8 to 10.2 uA | Drift at the picked code |
|---|---|---|---|---|---|
| typical | 0.54 % | 0111b to 1001b | 9.908 to 10.100 uA | 0 of 1000 | 73.8 to 75.1 ppm/C |
| slow_cold | 0.53 % | 1000b to 1010b | 9.896 to 10.104 uA | 0 of 1000 | 57.5 to 58.5 ppm/C |
| fast_hot | 0.55 % | 0101b to 0111b | 9.894 to 10.104 uA | 0 of 1000 | 93.9 to 95.5 ppm/C |

The mismatch term senses IOUT0 alone and comes from 40 samples of the blocks at each corner. Its sigma reads 7.3 % under the whole circuit's 30 samples at typical (0.531 against 0.573 %), 4.9 % under at slow_cold and 9.6 % under at fast_hot. Its noise at 100 kHz and code 1111b is within 0.3 % of .noise of the whole circuit at every corner (4.000 against 3.991, 3.486 against 3.476 and 4.700 against 4.687 pA/rtHz). No model sample needs an end code, so the records show no part out of range at these corners, and the trimmed current keeps the drift of the untrimmed one.

## Mismatch over 300 samples, on commit 2eee567

The run of `make record-mismatch` on the tree of commit 2eee567, with the core and the op-amp extracted, read IOUT0 from 9.906 to 10.226 uA at typical, with a sigma of 0.0529 uA, 0.53 % of the mean, against the row's 3 %. Every sample passed the guard. The 30 samples of the same seeds 1 to 30 in CI read 0.45 %, so the 30-sample figure sits 15 % below the 300-sample one, which is within the spread expected of 30 samples.

## Mismatch over 300 samples, on commit 1195475

The run of `make record-mismatch` on commit 1195475 (core extracted, op-amp from its schematic, which holds the same DC operating point as the drawn one) read IOUT0 from 9.903 to 10.156 uA at typical, with a sigma of 0.0492 uA, 0.49 % of the mean, against the row's 3 %. Every sample passed the guard. The 30 samples of the CI run on commit 4aa028f read 0.45 %.

## Wake and start-up over 300 samples at slow_cold, on commit 4aa028f

`make record-slow-cold` ran on commit 4aa028f, with the core and the op-amp extracted. It was stopped for time after the wake bench, so only part of the ramp bench ran.

| Bench | Samples run | Settling | Failed |
|---|---|---|---|
| wake | 300 of 300 | 1.866 to 2.103 us | none |
| ramp (1 us and 100 us ramps) | 88 of 300 | 1.108 to 1.316 us | none |

The wake samples also print no overshoot above 0.01 %. The figures were read from the post.log of each sample, since the stopped run printed no summary, and 8 ramp samples that were still running when it stopped have no figure. The 2 ms ramp joined the ramp bench after this run began, so none of these samples holds it. The remaining 212 ramp samples and the 2 ms ramp over mismatch were not run.

## Crossings, on commit 181867f

`make record-crossings` ran on commit 181867f with the core and the op-amp extracted: the function, trim, wake, overshoot, noise, loop, compliance, mirror and core_block benches at six crossings of the specification's ranges. fast_hot_low is ff at 1.08 V and 85 C with bcs passives, slow_hot_low is ss at 1.08 V and 85 C with wcs passives, and the last four pair ss transistors with bcs passives and ff with wcs at 27 C.

| Corner | function | trim | wake, overshoot | noise, code 1111b | loop | compliance edge | headroom | core_block: release, VA - VB, DT2 |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 3.43 % | code 0110b, 10.051 uA | 1.17 us, 0.022 % | 4.74 pA/rtHz | 67.6 deg | 0.842 V | 45.1 mV | 58 %, 25.9 mV, 4.01 kT/q |
| slow_hot_low | 3.05 % | code 1001b, 9.960 uA | 1.89 us, 0.051 % | 4.20 pA/rtHz | 74.7 deg | 0.835 V | 47.0 mV | 52 %, 29.9 mV, 6.35 kT/q |
| ss_bcs_low | 20.8 % | code 0000b, 10.168 uA, out of range | no figure | no figure | no figure | no figure | no figure | 52 %, 24.7 mV, 9.74 kT/q |
| ss_bcs_high | 20.9 % | code 0000b, 10.178 uA, out of range | no figure | no figure | no figure | no figure | no figure | 66 %, 23.6 mV, 9.74 kT/q |
| ff_wcs_low | 16.1 % | code 1111b, 9.602 uA, out of range | no figure | no figure | no figure | no figure | no figure | 60 %, 23.7 mV, 6.47 kT/q |
| ff_wcs_high | 16.0 % | code 1111b, 9.613 uA, out of range | no figure | no figure | no figure | no figure | no figure | 75 %, 16.6 mV, 6.47 kT/q |

At 1.08 V and 85 C both processes meet every row run there, and the compliance edge stays above 0.8 V at 0.842 V (ff) and 0.835 V (ss). The headroom there is the mirror bench's figure at the corner, which is its 1.08 V and 85 C case, and misses the 50 mV aimed at (signoff/pending). At the crossings of transistors against passives the untrimmed current lands 21 % high (ss with bcs) and 16 % low (ff with wcs), beyond the trim span of plus or minus 15 % (design review findings F7 and B5). The guard refuses the wake, overshoot, noise and loop runs there, and the mirror and compliance benches print no figure, because their outputs lie outside the band of their code. The trim search measures those parts, ends at code 0000b (10.17 uA) and 1111b (9.60 uA), and reports both out of range. The start-up releases at 52 to 75 % of the final current at every crossing, with VA - VB at 16.6 mV or more.

## Crossings, on commit 91f84f4

`make record-crossings` ran on the tree of commit 91f84f4 with the core and the op-amp extracted, and the opamp_block bench once more with `--schematic`, because it reads devices by name and the extracted op-amp renumbers them.

| Corner | function | trim | wake | noise (code 1111b) | core_block: output at code 1000b, release fraction, VB - VA at release, DT2 | opamp_block: pair and load margin, phase margin |
|---|---|---|---|---|---|---|
| fast_hot_low (ff, 1.08 V, 85 C, bcs) | 2.76 % | code 6, 9.990 uA | 0.79 us | 4.59 pA/rtHz | 10.32 uA, 0.64, 22.4 mV, 4.01 kT/q | 70 and 51 mV, 67.2 deg |
| ss_bcs_low (ss, 1.08 V, 27 C, bcs) | 21.2 % | no figure | no figure | no figure | 12.17 uA, 0.58, 24.9 mV, 9.74 kT/q | refused, output outside the guard |
| ss_bcs_high (ss, 1.32 V, 27 C, bcs) | 21.5 % | no figure | no figure | no figure | 12.18 uA, 0.72, 20.3 mV, 9.74 kT/q | refused, output outside the guard |
| ff_wcs_low (ff, 1.08 V, 27 C, wcs) | 16.7 % | no figure | no figure | no figure | 8.36 uA, 0.66, 20.7 mV, 6.47 kT/q | refused, output outside the guard |
| ff_wcs_high (ff, 1.32 V, 27 C, wcs) | 16.6 % | no figure | no figure | no figure | 8.36 uA, 0.82, 11.8 mV, 6.47 kT/q | refused, output outside the guard |

Fast and hot at 1.08 V meets every row that was run, with the noise at 4.59 pA/rtHz, 8 % below the limit, and DT2 just at 4 kT/q. At the crossings of transistors against passives the untrimmed output lands at +20 % and -17 % of the 10.1 uA that code 1000b asks for, beyond the trim span, as the design review expected (finding F7). The guard refuses the wake and noise runs there, and the trim search prints no figure, so those rows have no value at these corners. The start-up releases at 58 to 82 % of nominal with VB - VA at 11.8 to 24.9 mV at every crossing.

## Crossings, on commit 45a0d44

| Corner | function | trim | wake | core_block: output at code 1000b, release fraction | opamp_block: pair margin |
|---|---|---|---|---|---|
| fast_hot_low (ff, 1.08 V, 85 C, bcs) | 5.37 % | code 5, 10.03 uA | 2.41 us | 10.54 uA, 0.63 | 35 mV |
| ss_bcs_low (ss, 1.08 V, 27 C, bcs) | no figure | no figure | no figure | 12.31 uA, 0.57 | 213 mV |
| ss_bcs_high (ss, 1.32 V, 27 C, bcs) | no figure | no figure | no figure | 12.31 uA, 0.71 | 218 mV |
| ff_wcs_low (ff, 1.08 V, 27 C, wcs) | no figure | no figure | no figure | 8.55 uA, 0.64 | 121 mV |
| ff_wcs_high (ff, 1.32 V, 27 C, wcs) | no figure | no figure | no figure | 8.55 uA, 0.80 | 123 mV |

At the crossings of transistors against passives the untrimmed output lands at +22 % and -15 % of the 10.1 uA that code 1000b asks for, as the design review expected. The guard refuses those runs, so the function, trim and wake benches print no figure there. The trim search, run again on commit 30fa8eb, says so in its log: 12.17 uA untrimmed needs code -1.41 (ss with bcs) and 8.46 uA needs code 16.58 (ff with wcs), both out of range. Note that the guard band of 15 % on the measuring run at code 1000b and on the confirming run lets the search trim untrimmed currents of 8.5 to 11.5 uA only, which is the span of the codes.
