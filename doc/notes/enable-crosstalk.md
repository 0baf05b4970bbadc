# Crosstalk of the output enables

Each output cascode and its steering cascode take their gates from a cascode line of their own (VCASF0 to VCASF3). Every line is fed from VCAS through 1.5 MOhm of rppd and held to VDD by 6.1 pF of cap_cmim, and a switch pair bypasses its resistor while the filter's bypass is closed. The enable moves the two gates of an output between its line and VDD, make-before-break and slowly, so that the source node soK never rises and never moves fast.

## The failure

With one shared VCAS, every EN edge moved the other three outputs by 11 to 13 % (enable bench, enable_others, against 0.1 %). A cascode gate of about 0.35 pF swings between VCAS and VDD on every edge, so each edge puts about 0.4 pC on VCAS, which is a diode node of about 1 uA with 120 fF of wiring. The other outputs' cascodes follow VCAS, and their gate-drain overlaps carry the kick into the outputs.

## What was found after the lines were split

Separate lines removed the VCAS path. The bench then read 2.6 to 3.5 % at typical, from a second path: the source node soK.

- The old enable was break-before-make. The cascode that left turned off a few ns before the other turned on, so the source current charged soK by 170 mV in about 5 ns. The source went into triode, and its gate capacitance kicked GATEF by 6 mV. At about 0.3 % per mV of GATEF, every other output moved by 2 to 3.5 %.
- The switch from the filter capacitor to GATEF (2u and 4u at 0.13u) leaves about 3 pF of output gates on GATEF alone for some 10 ns, so a fast kick is not absorbed by the 119 pF.
- A gate that swings fast drags soK with it through its gate-source capacitance, and the switch gates of long devices feed their edges through to the cascode gates.

Note that the enable bench first toggled EN0 at 10 us, while the filter's bypass was still closed and every line sat on VCAS. The EN edges now come at 220 and 226 us, after the timer.

## Fix

| Change | Reason |
|---|---|
| one line per output, 1.5 MOhm rppd and 6.1 pF cap_cmim to VDD | an edge kicks only its own line (about 20 mV, recovering with 9 us), and the line follows VDD at 1 MHz |
| bypass pair (0.5u/0.13u) across each line resistor, driven by the filter's bypass and bypassb | the lines follow VCAS in power-down, on release and on power-up |
| hold signals per output (an inverter with a 0.3u/8u pull-up into 20u x 20u cap_cmim) | the cascode that takes the current joins the line first, and the other leaves about 100 ns later |
| line switches 0.3u/4u | the gates move to the line in tens of ns, not a few ns |
| pull-ups as a 0.3u/0.5u switch over a 0.3u/20u PMOS with its gate on VSS | a slow pull-up with no long switched gate to feed edges through |
| a firm steering pull-up (0.3u/0.5u) after a high-threshold inverter | through the limiter alone the steering gate lags a 1 MHz ripple, which cost 4.5 dB of rejection |
| the filter's output switch at 8u and 16u | a kick on GATEF reaches the 119 pF faster, which halved the remaining crosstalk in a trial deck at typical (0.31 % against 0.16 %) |
| steering cascode 72u/0.5u with its well on soK, like the output cascode | the source keeps its operating point when disabled |

## Results

Every figure is from `signoff sim signoff/scora.toml enable --corner CORNER --schematic --out DIR`. The last row is the design as committed.

| Enable | others_pct, typical | off_us | on_us |
|---|---|---|---|
| shared VCAS (before) | 11 to 13 % over the corners | 0.005 to 0.011 | 0.06 to 0.13 |
| own lines, old switches, edges at 10 and 16 us | 2.59 % | 0.012 | 0.022 |
| own lines, old switches, edges after the timer | 3.51 % | 0.012 | 0.027 |
| make-before-break, 4 um switches, limited pull-ups, 8u/16u filter switch, firm steering pull-up | 0.060 % | 0.306 | 0.356 |

The last design reads 0.027 % at fast_hot and 0.141 % at slow_cold, so the row is still missed there (see doc/notes/output-stage.md for the other corners). What remains is the first few ns of each edge, where the hold inverter's output switches the line switches and the pull-up switch. Slower edges on those switch gates, or more capacitance on GATEF against VDD, are the next steps that were not tried.
